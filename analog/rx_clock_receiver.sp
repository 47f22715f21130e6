* rx_clock_receiver: AC-coupled feedback inverter and restoring inverters
.subckt rx_clock_receiver pad ck vdd vss

* input coupling and self-bias
Cac pad x {200f*cap_scale}
Rfb x y {2.5k*res_scale}

* gain stage, biased at its own trip point
Np1 y x vdd vdd pmos_lvt l=20n nfin=16 $ enough gm to keep gain into Rfb
Nn1 y x vss vss nmos_lvt l=20n nfin=16 $ matches Np1, trip point near vdd/2

* restoring stages
Np2 z y vdd vdd pmos_lvt l=20n nfin=5 $ 5:4 ratio centres the ck duty cycle
Nn2 z y vss vss nmos_lvt l=20n nfin=4 $ 5:4 ratio centres the ck duty cycle
Np3 w z vdd vdd pmos_lvt l=20n nfin=4 $ fanout of about three into the driver
Nn3 w z vss vss nmos_lvt l=20n nfin=3 $ fanout of about three into the driver
Np4 ck w vdd vdd pmos_lvt l=20n nfin=10 $ fast edges into 5 fF of wire keep the duty at ss
Nn4 ck w vss vss nmos_lvt l=20n nfin=8 $ fast edges into 5 fF of wire keep the duty at ss

Cw_x x vss {0.15f*wire_scale*cap_scale}
Cw_y y vss {0.15f*wire_scale*cap_scale}
Cw_z z vss {0.15f*wire_scale*cap_scale}
Cw_w w vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_receiver
