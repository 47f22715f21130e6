tx_predriver and tx_driver at 16 Gb/s
* cells: analog/tx_predriver.sp analog/tx_driver.sp analog/pad.sp analog/rx_termination.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L

.include $ROOT/analog/floorplan_loads.sp
.csparam pad_farads={150f+tx_wire_driver_pad}

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* PRBS7 (x^7 + x^6 + 1) from all ones, 127 bits and 16 bits of wrap-around
Vprbs src_prbs 0 PWL(
+ 0 {vdd} 432.5p {vdd} 442.5p 0 807.5p 0 817.5p {vdd} 870p {vdd} 880p 0
+ 1182.5p 0 1192.5p {vdd} 1307.5p {vdd} 1317.5p 0 1557.5p 0 1567.5p {vdd}
+ 1620p {vdd} 1630p 0 1682.5p 0 1692.5p {vdd} 1745p {vdd} 1755p 0
+ 1932.5p 0 1942.5p {vdd} 2182.5p {vdd} 2192.5p 0 2307.5p 0 2317.5p {vdd}
+ 2370p {vdd} 2380p 0 2557.5p 0 2567.5p {vdd} 2620p {vdd} 2630p 0
+ 2682.5p 0 2692.5p {vdd} 2807.5p {vdd} 2817.5p 0 2932.5p 0 2942.5p {vdd}
+ 3120p {vdd} 3130p 0 3182.5p 0 3192.5p {vdd} 3245p {vdd} 3255p 0
+ 3307.5p 0 3317.5p {vdd} 3370p {vdd} 3380p 0 3495p 0 3505p {vdd}
+ 3807.5p {vdd} 3817.5p 0 3870p 0 3880p {vdd} 3932.5p {vdd} 3942.5p 0
+ 4182.5p 0 4192.5p {vdd} 4370p {vdd} 4380p 0 4557.5p 0 4567.5p {vdd}
+ 4620p {vdd} 4630p 0 4745p 0 4755p {vdd} 4807.5p {vdd} 4817.5p 0
+ 4932.5p 0 4942.5p {vdd} 5057.5p {vdd} 5067.5p 0 5120p 0 5130p {vdd}
+ 5245p {vdd} 5255p 0 5307.5p 0 5317.5p {vdd} 5370p {vdd} 5380p 0
+ 5432.5p 0 5442.5p {vdd} 5557.5p {vdd} 5567.5p 0 5620p 0 5630p {vdd}
+ 5870p {vdd} 5880p 0 5932.5p 0 5942.5p {vdd} 6057.5p {vdd} 6067.5p 0
+ 6245p 0 6255p {vdd} 6370p {vdd} 6380p 0 6432.5p 0 6442.5p {vdd}
+ 6495p {vdd} 6505p 0 6620p 0 6630p {vdd} 6682.5p {vdd} 6692.5p 0
+ 6745p 0 6755p {vdd} 6932.5p {vdd} 6942.5p 0 6995p 0 7005p {vdd}
+ 7182.5p {vdd} 7192.5p 0 7307.5p 0 7317.5p {vdd} 7432.5p {vdd} 7442.5p 0
+ 7557.5p 0 7567.5p {vdd} 7620p {vdd} 7630p 0 7682.5p 0 7692.5p {vdd}
+ 7745p {vdd} 7755p 0 7807.5p 0 7817.5p {vdd} 7870p {vdd} 7880p 0
+ 7932.5p 0 7942.5p {vdd} 8370p {vdd} 8380p 0 8745p 0 8755p {vdd}
+ 8807.5p {vdd} 8817.5p 0)

* 1010 at 8 GHz
Vclock src_1010 0 PULSE(0 {vdd} 0 10p 10p 52.5p 125p)

* PRBS lane
Xsrc1_prbs 0 vdd src_prbs mid_prbs INVx1_ASAP7_75t_L
Xsrc2_prbs 0 vdd mid_prbs a_prbs INVx2_ASAP7_75t_L
Vpre_prbs vdd_pre_prbs 0 {vdd}
Xpre_prbs a_prbs pu_n_prbs pd_prbs vdd_pre_prbs 0 tx_predriver
Vsense_prbs vddq q_prbs 0
Xdrv_prbs pu_n_prbs pd_prbs pad_prbs q_prbs 0 tx_driver
Xpad_prbs pad_prbs 0 pad
Xterm_prbs pad_prbs 0 rx_termination
Cw_pad_prbs pad_prbs 0 {tx_wire_driver_pad*wire_scale*cap_scale}

* lone driver sending 1010
Xsrc1_1010 0 vdd src_1010 mid_1010 INVx1_ASAP7_75t_L
Xsrc2_1010 0 vdd mid_1010 a_1010 INVx2_ASAP7_75t_L
Vpre_1010 vdd_pre_1010 0 {vdd}
Xpre_1010 a_1010 pu_n_1010 pd_1010 vdd_pre_1010 0 tx_predriver
Vsense_1010 vddq q_1010 0
Xdrv_1010 pu_n_1010 pd_1010 pad_1010 q_1010 0 tx_driver
Xpad_1010 pad_1010 0 pad
Xterm_1010 pad_1010 0 rx_termination
Cw_pad_1010 pad_1010 0 {tx_wire_driver_pad*wire_scale*cap_scale}

.control
tran 0.5p 8.6n

* One PRBS period starts at 500 ps, in the middle of the run of six zeros.
let ui = 62.5p
let bits = 127
let tstart = 500p
let tstop = tstart + bits*ui
let vhalf = v(vdd)[0]/2

* settled levels, late in the longest runs of zeros and ones
meas tran pad_low find v(pad_prbs) at=790p
meas tran pad_high find v(pad_prbs) at=8350p
meas tran pad_min min v(pad_prbs) from=$&tstart to=$&tstop
meas tran pad_max max v(pad_prbs) from=$&tstart to=$&tstop
let pad_swing_mv = 1000*(pad_high - pad_low)
let v20 = pad_low + 0.2*(pad_high - pad_low)
let v50 = pad_low + 0.5*(pad_high - pad_low)
let v80 = pad_low + 0.8*(pad_high - pad_low)

* edges leaving the longest runs
meas tran rise_time trig v(pad_prbs) val=$&v20 td=800p rise=1 targ v(pad_prbs) val=$&v80 td=800p rise=1
meas tran fall_time trig v(pad_prbs) val=$&v80 td=8360p fall=1 targ v(pad_prbs) val=$&v20 td=8360p fall=1
let rise_ps = 1e12*rise_time
let fall_ps = 1e12*fall_time

* delay from a to pad, both edges
meas tran a_rise when v(a_prbs)=$&vhalf td=800p rise=1
meas tran pad_rise when v(pad_prbs)=$&v50 td=800p rise=1
meas tran a_fall when v(a_prbs)=$&vhalf td=8360p fall=1
meas tran pad_fall when v(pad_prbs)=$&v50 td=8360p fall=1
let delay_rise_ps = 1e12*(pad_rise - a_rise)
let delay_fall_ps = 1e12*(pad_fall - a_fall)

* energy per bit, driver branch and pre-driver apart
meas tran charge_q integ i(vsense_prbs) from=$&tstart to=$&tstop
meas tran charge_pre integ i(vpre_prbs) from=$&tstart to=$&tstop
let energy_vddq_pj = 1e12*v(vddq)[0]*charge_q/bits
let energy_predriver_pj = -1e12*v(vdd)[0]*charge_pre/bits

* Largest gate drive that both driver devices see at once. The crowbar
* current stays small while this is near or below threshold.
let drive_n = v(pd_prbs)
let drive_p = v(q_prbs) - v(pu_n_prbs)
let both_on = (drive_n + drive_p - abs(drive_n - drive_p))/2
meas tran overlap_v max both_on from=$&tstart to=$&tstop

* The lone 1010 driver draws 0.153 pJ a bit for the termination current at
* tt, and charging the 150 fF pad and its wire through the 50 ohm source
* adds vddq^2*C/8 a bit (9.6 fJ). The ratio is taken against the sum.
meas tran charge_1010 integ i(vsense_1010) from=$&tstart to=$&tstart+64*ui
let energy_1010_pj = 1e12*v(vddq)[0]*charge_1010/64
let energy_1010_ratio = energy_1010_pj/(0.153 + 1e12*0.7^2*pad_farads/8)

* Pulse width added by pre-driver and driver on 1010. A positive figure
* means the pad stays high longer than a does.
meas tran a_width trig v(a_1010) val=$&vhalf td=$&tstart rise=1 targ v(a_1010) val=$&vhalf td=$&tstart fall=1
meas tran pad_width trig v(pad_1010) val=$&v50 td=$&tstart rise=1 targ v(pad_1010) val=$&v50 td=$&tstart fall=1
let duty_error_ps = 1e12*(pad_width - a_width)

print pad_swing_mv pad_high pad_low pad_max pad_min
print rise_ps fall_ps delay_rise_ps delay_fall_ps duty_error_ps
print energy_vddq_pj energy_predriver_pj energy_1010_pj energy_1010_ratio
print overlap_v
.endc
.end
