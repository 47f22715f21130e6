clock_divider at 10 GHz and 8 GHz input
* cells: analog/clock_divider.sp
* kit: INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L
.param thalf10=50p thalf8=62.5p tedge=10p trel=0.455n
Vdd vdd 0 {vdd}

* clock drivers, each output rises at k times the period
Vck10 ck10_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {thalf10-tedge} {2*thalf10})
Vckb10 ckb10_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {thalf10-tedge} {2*thalf10})
Xck10 0 vdd ck10_src ck10 INVx3_ASAP7_75t_L
Xckb10 0 vdd ckb10_src ckb10 INVx3_ASAP7_75t_L
Vck8 ck8_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {thalf8-tedge} {2*thalf8})
Vckb8 ckb8_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {thalf8-tedge} {2*thalf8})
Xck8 0 vdd ck8_src ck8 INVx3_ASAP7_75t_L
Xckb8 0 vdd ckb8_src ckb8 INVx3_ASAP7_75t_L

* reset released while both clocks are low
Vrst rst_src 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
Xrst 0 vdd rst_src rst INVx2_ASAP7_75t_L

* dividers under test, each loaded by the next divider and a mux clock input
X10 ck10 ckb10 rst q10 qb10 vdd 0 clock_divider
Xnext10 q10 qb10 rst q10x qb10x vdd 0 clock_divider
Cq10 q10 0 {1f*cap_scale}
Cqb10 qb10 0 {1f*cap_scale}
X8 ck8 ckb8 rst q8 qb8 vdd 0 clock_divider
Xnext8 q8 qb8 rst q8x qb8x vdd 0 clock_divider
Cq8 q8 0 {1f*cap_scale}
Cqb8 qb8 0 {1f*cap_scale}

* state while reset is asserted
.meas tran q10_reset_max max v(q10) from=0.15n to=0.44n
.meas tran qb10_reset_min min v(qb10) from=0.15n to=0.44n
.meas tran q8_reset_max max v(q8) from=0.15n to=0.44n
.meas tran q10x_reset_max max v(q10x) from=0.15n to=0.44n

* 10 GHz, steady state from 2.05 ns
.meas tran period10 trig v(q10) val='vdd/2' rise=1 td=2.05n targ v(q10) val='vdd/2' rise=2 td=2.05n
.meas tran high10 trig v(q10) val='vdd/2' rise=1 td=2.05n targ v(q10) val='vdd/2' fall=1 td=2.05n
.meas tran period10x trig v(q10x) val='vdd/2' rise=1 td=2.05n targ v(q10x) val='vdd/2' rise=2 td=2.05n
.meas tran ckq_rise10 trig v(ck10) val='vdd/2' rise=1 td=2.05n targ v(q10) val='vdd/2' rise=1 td=2.05n
.meas tran ckqb_fall10 trig v(ck10) val='vdd/2' rise=1 td=2.05n targ v(qb10) val='vdd/2' fall=1 td=2.05n
.meas tran ckq_fall10 trig v(ck10) val='vdd/2' rise=1 td=2.15n targ v(q10) val='vdd/2' fall=1 td=2.15n
.meas tran ckqb_rise10 trig v(ck10) val='vdd/2' rise=1 td=2.15n targ v(qb10) val='vdd/2' rise=1 td=2.15n
.meas tran first10 trig v(rst) val='vdd/2' fall=1 targ v(q10) val='vdd/2' rise=1

* 8 GHz, steady state from 2.05 ns
.meas tran period8 trig v(q8) val='vdd/2' rise=1 td=1.95n targ v(q8) val='vdd/2' rise=2 td=1.95n
.meas tran high8 trig v(q8) val='vdd/2' rise=1 td=1.95n targ v(q8) val='vdd/2' fall=1 td=1.95n
.meas tran ckq_rise8 trig v(ck8) val='vdd/2' rise=1 td=1.95n targ v(q8) val='vdd/2' rise=1 td=1.95n
.meas tran ckq_fall8 trig v(ck8) val='vdd/2' rise=1 td=2.075n targ v(q8) val='vdd/2' fall=1 td=2.075n
.meas tran q8_rise2080 trig v(q8) val='0.2*vdd' rise=1 td=2.05n targ v(q8) val='0.8*vdd' rise=1 td=2.05n

.meas tran duty10 param='high10/period10'
.meas tran duty8 param='high8/period8'
.meas tran skew10 param='ckqb_fall10-ckq_rise10'

.control
tran 0.5p 3n
.endc
.end
