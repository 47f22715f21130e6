* tx_predriver: tapered gate drive for tx_driver, pad follows a
.subckt tx_predriver a pu_n pd vdd vss

* input stage, about 0.7 fF on the mux output
Nin_n a_b a vss vss nmos_lvt l=20n nfin=6
Nin_p a_b a vdd vdd pmos_lvt l=20n nfin=6

* pull-up branch
* Keep pu_n nearly symmetric. Once the PMOS is off the termination pulls the
* pad down, so both pad edges follow pu_n and any skew here becomes duty error.
* Break-before-make is left to the pd branch.
* balanced, fanout 4 into the last stage
Nup1_n up1 a_b vss vss nmos_lvt l=20n nfin=14
Nup1_p up1 a_b vdd vdd pmos_lvt l=20n nfin=12
* turn-on edge of the 600-fin PMOS, sets the pad rise
Nup2_n pu_n up1 vss vss nmos_lvt l=20n nfin=56
* slightly stronger, so the PMOS is off before pd rises
Nup2_p pu_n up1 vdd vdd pmos_lvt l=20n nfin=72

* pull-down branch
* weak NMOS delays the pd rise until the PMOS is off
Ndn1_n dn1 a_b vss vss nmos_lvt l=20n nfin=5
* strong PMOS makes pd fall ahead of pu_n
Ndn1_p dn1 a_b vdd vdd pmos_lvt l=20n nfin=16
* strong NMOS turns the driver NMOS off early
Ndn2_n pd dn1 vss vss nmos_lvt l=20n nfin=56
* turn-on edge of the 350-fin NMOS, sets the pad fall
Ndn2_p pd dn1 vdd vdd pmos_lvt l=20n nfin=40

Cw_a_b a_b vss {0.15f*wire_scale*cap_scale}
Cw_up1 up1 vss {0.15f*wire_scale*cap_scale}
Cw_dn1 dn1 vss {0.15f*wire_scale*cap_scale}
.ends tx_predriver
