* tx_predriver: tapered gate drive for tx_driver, pad follows a
.subckt tx_predriver a pu_n pd vdd vss

* input stage, shared by both branches
Nin_n a_b a vss vss nmos_lvt l=20n nfin=6
Nin_p a_b a vdd vdd pmos_lvt l=20n nfin=6

* pull-up branch
* weak PMOS delays the pu_n fall, so the PMOS turns on after the NMOS is off
Nup1_n up1 a_b vss vss nmos_lvt l=20n nfin=14
Nup1_p up1 a_b vdd vdd pmos_lvt l=20n nfin=12
* strong PMOS turns the driver PMOS off quickly
Nup2_n pu_n up1 vss vss nmos_lvt l=20n nfin=56
Nup2_p pu_n up1 vdd vdd pmos_lvt l=20n nfin=72

* pull-down branch
* weak NMOS delays the pd rise, so the NMOS turns on after the PMOS is off
Ndn1_n dn1 a_b vss vss nmos_lvt l=20n nfin=5
Ndn1_p dn1 a_b vdd vdd pmos_lvt l=20n nfin=16
* strong NMOS turns the driver NMOS off quickly
Ndn2_n pd dn1 vss vss nmos_lvt l=20n nfin=56
Ndn2_p pd dn1 vdd vdd pmos_lvt l=20n nfin=40

Cw_a_b a_b vss {0.15f*wire_scale*cap_scale}
Cw_up1 up1 vss {0.15f*wire_scale*cap_scale}
Cw_dn1 dn1 vss {0.15f*wire_scale*cap_scale}
.ends tx_predriver
