* rx_clock_buffer: true and complement clocks for the samplers, demuxes and divider
.subckt rx_clock_buffer ck_in ck ckb vdd vss

* true path, two inversions
Np1 u ck_in vdd vdd pmos_lvt l=20n nfin=2
Nn1 u ck_in vss vss nmos_lvt l=20n nfin=2
Np2 ck u vdd vdd pmos_lvt l=20n nfin=8
Nn2 ck u vss vss nmos_lvt l=20n nfin=8

* complement path, always-on pass gate in place of the first inversion
Ntn v ck_in vdd vss nmos_lvt l=20n nfin=2
Ntp v ck_in vss vdd pmos_lvt l=20n nfin=2
Np3 ckb v vdd vdd pmos_lvt l=20n nfin=8
Nn3 ckb v vss vss nmos_lvt l=20n nfin=8

* weak cross-coupling pulls the ck and ckb crossings together
Npx1 ckb ck vdd vdd pmos_lvt l=20n nfin=1
Nnx1 ckb ck vss vss nmos_lvt l=20n nfin=1
Npx2 ck ckb vdd vdd pmos_lvt l=20n nfin=1
Nnx2 ck ckb vss vss nmos_lvt l=20n nfin=1

Cw_u u vss {0.15f*wire_scale*cap_scale}
Cw_v v vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_buffer
