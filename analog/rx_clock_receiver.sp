* rx_clock_receiver: AC-coupled feedback inverter, restoring inverter and clock tree driver
.subckt rx_clock_receiver pad ck vdd vss

* input coupling and self-bias
Cac pad x {200f*cap_scale}
Rfb x y {2.5k*res_scale}

* gain stage, biased at its own trip point
Np1 y x vdd vdd pmos_lvt l=20n nfin=128 $ fast edges into the 256-fin restoring stage; at 80 fins the path was 4 ps slower
Nn1 y x vss vss nmos_lvt l=20n nfin=128 $ matches Np1, trip point near vdd/2

* restoring stage
Np2 z y vdd vdd pmos_lvt l=20n nfin=256 $ fanout of about nine into the driver; equal fins centre the ck duty
Nn2 z y vss vss nmos_lvt l=20n nfin=256 $ fanout of about nine into the driver; equal fins centre the ck duty

* tree driver
* The output is inverted, and the tree inverts three times more, so every lane's line sees
* the pad's polarity.
Np3 ck z vdd vdd pmos_lvt l=20n nfin=1280 $ trunk and level 1 (980 fF with doubled wires) and both repeaters at full swing at ss
Nn3 ck z vss vss nmos_lvt l=20n nfin=1060 $ trunk and level 1 (980 fF with doubled wires) and both repeaters at full swing at ss

Cw_x x vss {0.15f*wire_scale*cap_scale}
Cw_y y vss {0.15f*wire_scale*cap_scale}
Cw_z z vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_receiver
