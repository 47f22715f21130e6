* tx_driver: voltage-mode final stage on vddq
.subckt tx_driver pu_n pd pad vddq vss

* pull-up leg, 15 ohm of PMOS at a 0.35 V pad
Npu pu_mid pu_n vddq vddq pmos_lvt l=20n nfin=600
Rpu pu_mid pad {35*res_scale}

* pull-down leg, 15 ohm of NMOS near a 0 V pad
Npd pd_mid pd vss vss nmos_lvt l=20n nfin=350
Rpd pad pd_mid {35*res_scale}

Cw_pu_mid pu_mid vss {0.15f*wire_scale*cap_scale}
Cw_pd_mid pd_mid vss {0.15f*wire_scale*cap_scale}
.ends tx_driver
