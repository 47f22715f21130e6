rx clock path, pad to ck and ckb
* cells: analog/rx_bias.sp analog/rx_clock_receiver.sp analog/rx_clock_tree.sp analog/rx_delay_line.sp analog/rx_clock_buffer.sp analog/clock_divider.sp
* kit: INVx1_ASAP7_75t_L

.include $ROOT/analog/floorplan_loads.sp
.include $ROOT/analog/rx_slice.sp
.param low=0.05 high=0.30

Vdd vdd 0 {vdd}
Vrx vrx 0 {vdd}
Vline vline 0 {vdd}
Vbuf vbuf 0 {vdd}

* forwarded clock at the pad, line and termination as 25 ohm, pad at 0 V before the clock starts
Vclk clk 0 PULSE({low} {high} 0 20p 20p 42.5p 125p)
Vidle clk0 clk PWL(0 {-low} 20p 0)
Rsrc clk0 pad 25
Cpad pad 0 {150f*cap_scale}

Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* code 0 held through kit inverters
Vcode nc 0 {vdd}
Xc0 0 vdd nc code0 INVx1_ASAP7_75t_L
Xc1 0 vdd nc code1 INVx1_ASAP7_75t_L
Xc2 0 vdd nc code2 INVx1_ASAP7_75t_L
Xc3 0 vdd nc code3 INVx1_ASAP7_75t_L
Xc4 0 vdd nc code4 INVx1_ASAP7_75t_L

Xrx pad tap0 tap1 tap2 tap3 tap4 tap5 ckr tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrx 0 rx_clock_distribution
Xload0 tap0 vdd 0 rx_clock_tree_load
Xload1 tap1 vdd 0 rx_clock_tree_load
Xload2 tap2 vdd 0 rx_clock_tree_load
Xload3 tap3 vdd 0 rx_clock_tree_load
Xload4 tap4 vdd 0 rx_clock_tree_load
Xload5 tap5 vdd 0 rx_clock_tree_load
Xload7 tap7 vdd 0 rx_clock_tree_load
Xload8 tap8 vdd 0 rx_clock_tree_load
Xload9 tap9 vdd 0 rx_clock_tree_load
Xload10 tap10 vdd 0 rx_clock_tree_load
Xload11 tap11 vdd 0 rx_clock_tree_load
Xload12 tap12 vdd 0 rx_clock_tree_load
Xload13 tap13 vdd 0 rx_clock_tree_load
Xload14 tap14 vdd 0 rx_clock_tree_load
Xload15 tap15 vdd 0 rx_clock_tree_load
Cw_ckr ckr 0 {rx_wire_receiver_line*wire_scale*cap_scale}
Xline ckr code0 code1 code2 code3 code4 bias_dly ckd vline 0 rx_delay_line
Cw_ckd ckd 0 {rx_wire_line_buffer*wire_scale*cap_scale}
* The receiver inverts, so the buffer's complement output is ck.
Xbuf ckd ckb ck vbuf 0 rx_clock_buffer

* comparator clock inputs, each driving its 64-fin tail switch and reset devices
Nca_p cka_n ck vdd vdd pmos_lvt l=20n nfin=16
Nca_n cka_n ck 0 0 nmos_lvt l=20n nfin=12
Nta vdd cka_n vdd vdd pmos_lvt l=20n nfin=64
Nra 0 cka_n 0 0 nmos_lvt l=20n nfin=14
Ncb_p ckb_n ckb vdd vdd pmos_lvt l=20n nfin=16
Ncb_n ckb_n ckb 0 0 nmos_lvt l=20n nfin=12
Ntb vdd ckb_n vdd vdd pmos_lvt l=20n nfin=64
Nrb 0 ckb_n 0 0 nmos_lvt l=20n nfin=14

* demux clock inputs
Nda_p dka_n ck vdd vdd pmos_lvt l=20n nfin=2
Nda_n dka_n ck 0 0 nmos_lvt l=20n nfin=2
Ndb_p dkb_n ckb vdd vdd pmos_lvt l=20n nfin=2
Ndb_n dkb_n ckb 0 0 nmos_lvt l=20n nfin=2
Cda dka_n 0 {1f*cap_scale}
Cdb dkb_n 0 {1f*cap_scale}

* RX divider and clock tree wire
Vrst rst 0 0
Xdivider ck ckb rst ck4 ck4b vdd 0 clock_divider
Cw_ck ck 0 {rx_wire_clock_tree*wire_scale*cap_scale}
Cw_ckb ckb 0 {rx_wire_clock_tree_b*wire_scale*cap_scale}

.control
* start from zero, the DC point of the full path does not converge
tran 1p 3.5n uic
meas tran supply avg v(vdd) from=0 to=1n
let th = supply/2
let mid = 0.175

* last four cycles
* The whole path is longer than a period at ss, so its delay is summed over three
* segments (receiver, line, buffer) that are each shorter than one.
meas tran pr when v(pad)=$&mid rise=1 td=3n
meas tran pf when v(pad)=$&mid fall=1 td=$&pr
* ckr and ckd are inverted
meas tran rr when v(ckr)=$&th fall=1 td=$&pr
meas tran rf when v(ckr)=$&th rise=1 td=$&pf
meas tran lr when v(ckd)=$&th fall=1 td=$&rr
meas tran lf when v(ckd)=$&th rise=1 td=$&rf
meas tran cr when v(ck)=$&th rise=1 td=$&lr
meas tran cf when v(ck)=$&th fall=1 td=$&lf
let path_delay_ps = (cr - pr + cf - pf)*0.5e12
let receiver_delay_ps = (rr - pr + rf - pf)*0.5e12
let line_delay_ps = (lr - rr + lf - rf)*0.5e12
let buffer_delay_ps = (cr - lr + cf - lf)*0.5e12

meas tran ra when v(ck)=$&th rise=1 td=3n
meas tran fa when v(ck)=$&th fall=1 td=$&ra
meas tran re when v(ck)=$&th rise=4 td=3n
let duty_ck_pct = 100*(fa - ra)/((re - ra)/3)
* duty after each block, of the phase that follows the pad's high phase
foreach node ckr ckd
  meas tran a1 when v($node)=$&th fall=1 td=3n
  meas tran b1 when v($node)=$&th rise=1 td=$&a1
  meas tran a2 when v($node)=$&th fall=1 td=$&b1
  let duty_{$node}_pct = 100*(b1 - a1)/(a2 - a1)
end
let t0 = cr - 30p
let t1 = cf - 30p
meas tran bf when v(ckb)=$&th fall=1 td=$&t0
meas tran br when v(ckb)=$&th rise=1 td=$&t1
let skew_rise_ps = (cr - bf)*1e12
let skew_fall_ps = (cf - br)*1e12

* energy per 8 GHz cycle by block
meas tran irx avg i(vrx) from=3n to=3.5n
meas tran iline avg i(vline) from=3n to=3.5n
meas tran ibuf avg i(vbuf) from=3n to=3.5n
let receiver_fj = -irx*supply*125p*1e15
let line_fj = -iline*supply*125p*1e15
let buffer_fj = -ibuf*supply*125p*1e15

print path_delay_ps receiver_delay_ps line_delay_ps buffer_delay_ps duty_ckr_pct duty_ckd_pct duty_ck_pct skew_rise_ps skew_fall_ps receiver_fj line_fj buffer_fj
.endc
.end
