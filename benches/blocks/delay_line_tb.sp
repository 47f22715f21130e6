rx_delay_line code steps 0, 15, 16, 31, 0 into the clock buffer
* cells: analog/rx_bias.sp analog/rx_delay_line.sp analog/rx_clock_buffer.sp analog/clock_divider.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L

.include $ROOT/analog/floorplan_loads.sp

Vdd vdd 0 {vdd}
Vline vline 0 {vdd}

* bias from the bench current
Ibias ibias 0 20u
Xbias ibias bias_cmp bias_dly vdd 0 rx_bias

* clock into the line through kit inverters
Vck src 0 PULSE({vdd} 0 100p 15p 15p 47.5p 125p)
Xd1 0 vdd src ckx INVx2_ASAP7_75t_L
Xd2 0 vdd ckx ck_in INVx3_ASAP7_75t_L
Cw_ck_in ck_in 0 {rx_wire_receiver_line*wire_scale*cap_scale}

* Codes 0, 15, 16, 31 and 0 again, five cycles each, changing between clock edges.
* In Gray code each of these moves changes one pin. Sources are inverted by the kit cells.
Vb0 nb0 0 {vdd}
Vb1 nb1 0 {vdd}
Vb2 nb2 0 {vdd}
Vb3 nb3 0 PWL(0 {vdd} 835p {vdd} 845p 0 2085p 0 2095p {vdd})
Vb4 nb4 0 PWL(0 {vdd} 1460p {vdd} 1470p 0 2710p 0 2720p {vdd})
Xc0 0 vdd nb0 code0 INVx1_ASAP7_75t_L
Xc1 0 vdd nb1 code1 INVx1_ASAP7_75t_L
Xc2 0 vdd nb2 code2 INVx1_ASAP7_75t_L
Xc3 0 vdd nb3 code3 INVx1_ASAP7_75t_L
Xc4 0 vdd nb4 code4 INVx1_ASAP7_75t_L

Xline ck_in code0 code1 code2 code3 code4 bias_dly ck_out vline 0 rx_delay_line
Cw_ck_out ck_out 0 {rx_wire_line_buffer*wire_scale*cap_scale}

* clock buffer with the divider and the comparator and demux clock inputs
Xbuf ck_out ck ckb vdd 0 rx_clock_buffer
Nca_p cka_n ck vdd vdd pmos_lvt l=20n nfin=16
Nca_n cka_n ck 0 0 nmos_lvt l=20n nfin=12
Nta vdd cka_n vdd vdd pmos_lvt l=20n nfin=64
Nra 0 cka_n 0 0 nmos_lvt l=20n nfin=14
Ncb_p ckb_n ckb vdd vdd pmos_lvt l=20n nfin=16
Ncb_n ckb_n ckb 0 0 nmos_lvt l=20n nfin=12
Ntb vdd ckb_n vdd vdd pmos_lvt l=20n nfin=64
Nrb 0 ckb_n 0 0 nmos_lvt l=20n nfin=14
Nda_p dka_n ck vdd vdd pmos_lvt l=20n nfin=2
Nda_n dka_n ck 0 0 nmos_lvt l=20n nfin=2
Ndb_p dkb_n ckb vdd vdd pmos_lvt l=20n nfin=2
Ndb_n dkb_n ckb 0 0 nmos_lvt l=20n nfin=2
Cda dka_n 0 {1f*cap_scale}
Cdb dkb_n 0 {1f*cap_scale}
Vrst rst 0 0
Xdivider ck ckb rst ck4 ck4b vdd 0 clock_divider
Cw_ck ck 0 {rx_wire_clock_tree*wire_scale*cap_scale}
Cw_ckb ckb 0 {rx_wire_clock_tree_b*wire_scale*cap_scale}

.control
tran 0.5p 3.4n
meas tran supply avg v(vdd) from=0 to=50p
let th = supply/2

* narrowest ck pulse and ck4 half period over the whole run, steps included
let narrow = 1
let narrow_div = 1
let t = 300p
while t < 3.1n
  meas tran ra when v(ck)=$&th rise=1 td=$&t
  meas tran fa when v(ck)=$&th fall=1 td=$&ra
  meas tran rb when v(ck)=$&th rise=1 td=$&fa
  let width = min(fa - ra, rb - fa)
  if width < narrow
    let narrow = width
  end
  let t = fa
end
let t = 300p
while t < 2.9n
  meas tran da when v(ck4)=$&th rise=1 td=$&t
  meas tran db when v(ck4)=$&th fall=1 td=$&da
  meas tran dc when v(ck4)=$&th rise=1 td=$&db
  let width = min(db - da, dc - db)
  if width < narrow_div
    let narrow_div = width
  end
  let t = db
end
let narrowest_ck_ps = narrow*1e12
let narrowest_ck4_ps = narrow_div*1e12
print narrowest_ck_ps narrowest_ck4_ps
.endc
.end
