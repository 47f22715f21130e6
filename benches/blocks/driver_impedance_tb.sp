tx_driver output impedance
* cells: analog/tx_predriver.sp analog/tx_driver.sp
* kit: INVx2_ASAP7_75t_L

* Impedance is the slope between two DC points 10 mV either side of the
* operating point, which is vdd/2 at the pad for the pull-up and 0 V for the
* pull-down. A source holds the pad there in place of the termination.

Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}

* pull-up on
Vin_up in_up 0 0
Xin_up 0 vdd in_up a_up INVx2_ASAP7_75t_L
Xpre_up a_up pu_n_up pd_up vdd 0 tx_predriver
Xdrv_up pu_n_up pd_up pad_up vddq 0 tx_driver
Vpad_up pad_up bias_up 0
Vbias_up bias_up 0 {vdd/2}

* pull-down on
Vin_dn in_dn 0 {vdd}
Xin_dn 0 vdd in_dn a_dn INVx2_ASAP7_75t_L
Xpre_dn a_dn pu_n_dn pd_dn vdd 0 tx_predriver
Xdrv_dn pu_n_dn pd_dn pad_dn vddq 0 tx_driver
Vpad_dn pad_dn 0 0

.control
dc vpad_up -0.01 0.01 0.02
let current = i(vpad_up)
let pullup_ohm = -(0.02)/(current[1] - current[0])
print pullup_ohm

dc vpad_dn -0.01 0.01 0.02
let current = i(vpad_dn)
let pulldown_ohm = -(0.02)/(current[1] - current[0])
print pulldown_ohm
.endc
.end
