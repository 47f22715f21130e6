* rx_clock_receiver: AC-coupled feedback inverter, restoring inverter and clock tree driver
.subckt rx_clock_receiver pad ck vdd vss

* input coupling and self-bias
Cac pad x {200f*cap_scale}
Rfb x y {2.5k*res_scale}

* gain stage, biased at its own trip point
Np1 y x vdd vdd pmos_lvt l=20n nfin=80 $ fast edges into the restoring stage; at 16 fins the path was 13 ps slower
Nn1 y x vss vss nmos_lvt l=20n nfin=80 $ matches Np1, trip point near vdd/2

* restoring stage
Np2 z y vdd vdd pmos_lvt l=20n nfin=128 $ fanout of about nine into the driver; equal fins centre the ck duty
Nn2 z y vss vss nmos_lvt l=20n nfin=128 $ fanout of about nine into the driver; equal fins centre the ck duty

* tree driver
* The output is inverted. The tree's repeaters and local buffers invert twice more, so
* every lane's line sees the same polarity as here, and the slice takes its ck from the
* buffer's complement output.
Np3 ck z vdd vdd pmos_lvt l=20n nfin=640 $ trunk and level 1, 490 fF, and both repeaters
Nn3 ck z vss vss nmos_lvt l=20n nfin=530 $ trunk and level 1, 490 fF, and both repeaters

Cw_x x vss {0.15f*wire_scale*cap_scale}
Cw_y y vss {0.15f*wire_scale*cap_scale}
Cw_z z vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_receiver
