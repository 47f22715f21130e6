* rx_clock_buffer: true and complement clocks for the samplers, demuxes and divider
.subckt rx_clock_buffer ck_in ck ckb vdd vss

* split, one inversion to x and two to y
* The short path is the slower one (a1 drives the large x load with few fins),
* so x and y cross together and the latch below only trims the rest.
Npa1 x ck_in vdd vdd pmos_lvt l=20n nfin=4 $ fanout of about eight, slows the short path
Nna1 x ck_in vss vss nmos_lvt l=20n nfin=3 $ fanout of about eight, slows the short path
Npb0 w ck_in vdd vdd pmos_lvt l=20n nfin=3 $ drives b1 only
Nnb0 w ck_in vss vss nmos_lvt l=20n nfin=2 $ drives b1 only
Npb1 y w vdd vdd pmos_lvt l=20n nfin=8 $ fast edge into the ckb driver
Nnb1 y w vss vss nmos_lvt l=20n nfin=6 $ fast edge into the ckb driver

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
