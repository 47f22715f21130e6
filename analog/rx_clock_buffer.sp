* rx_clock_buffer: true and complement clocks for the samplers, demuxes and divider
.subckt rx_clock_buffer ck_in ck ckb vdd vss

* split, one inversion to x and two to y
* Both paths are sized for speed, because the buffer's delay is part of the fixed
* clock path. The two-inversion path runs at a fanout of about two, so x and y
* still cross within about 1 ps and the latch below only trims the rest.
Npa1 x ck_in vdd vdd pmos_lvt l=20n nfin=11 $ fanout of about three into the ck driver and latch
Nna1 x ck_in vss vss nmos_lvt l=20n nfin=8 $ fanout of about three into the ck driver and latch
Npb0 w ck_in vdd vdd pmos_lvt l=20n nfin=8 $ fanout of about two into b1
Nnb0 w ck_in vss vss nmos_lvt l=20n nfin=6 $ fanout of about two into b1
Npb1 y w vdd vdd pmos_lvt l=20n nfin=20 $ fanout of about two into the ckb driver
Nnb1 y w vss vss nmos_lvt l=20n nfin=16 $ fanout of about two into the ckb driver

* x and y latch
Npxy y x vdd vdd pmos_lvt l=20n nfin=2 $ weak, pulls the split crossings together
Nnxy y x vss vss nmos_lvt l=20n nfin=2 $ weak, pulls the split crossings together
Npyx x y vdd vdd pmos_lvt l=20n nfin=2 $ weak, pulls the split crossings together
Nnyx x y vss vss nmos_lvt l=20n nfin=2 $ weak, pulls the split crossings together

* output drivers
Npck ck x vdd vdd pmos_lvt l=20n nfin=20 $ 25 fF of comparator, demux, divider and wire in 10 ps
Nnck ck x vss vss nmos_lvt l=20n nfin=16 $ 25 fF of comparator, demux, divider and wire in 10 ps
Npckb ckb y vdd vdd pmos_lvt l=20n nfin=20 $ same load as ck
Nnckb ckb y vss vss nmos_lvt l=20n nfin=16 $ same load as ck

* ck and ckb latch
Npo1 ckb ck vdd vdd pmos_lvt l=20n nfin=3 $ one sixth of the driver, trims the output skew
Nno1 ckb ck vss vss nmos_lvt l=20n nfin=2 $ one sixth of the driver, trims the output skew
Npo2 ck ckb vdd vdd pmos_lvt l=20n nfin=3 $ one sixth of the driver, trims the output skew
Nno2 ck ckb vss vss nmos_lvt l=20n nfin=2 $ one sixth of the driver, trims the output skew

Cw_x x vss {0.15f*wire_scale*cap_scale}
Cw_y y vss {0.15f*wire_scale*cap_scale}
Cw_w w vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_buffer
