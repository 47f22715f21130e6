* tx_driver: voltage-mode final stage on vddq
.subckt tx_driver pu_n pd pad vddq vss

* The 35 ohm resistors carry most of the 50 ohm in each leg, so the
* impedance follows the resistor spread more than the transistors.

* pull-up leg, PMOS gives 15 ohm small-signal with the pad at 0.35 V
Npu pu_mid pu_n vddq vddq pmos_lvt l=20n nfin=600
Rpu pu_mid pad {35*res_scale}

* pull-down leg, NMOS gives 15 ohm with the pad near 0 V
Npd pd_mid pd vss vss nmos_lvt l=20n nfin=350
Rpd pad pd_mid {35*res_scale}

Cw_pu_mid pu_mid vss {0.15f*wire_scale*cap_scale}
Cw_pd_mid pd_mid vss {0.15f*wire_scale*cap_scale}
.ends tx_driver
