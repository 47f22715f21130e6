* rx_clock_receiver: AC-coupled feedback inverter and one restoring inverter
.subckt rx_clock_receiver pad ck vdd vss

* input coupling and self-bias
Cac pad x {200f*cap_scale}
Rfb x y {2.5k*res_scale}

* gain stage, biased at its own trip point
Np1 y x vdd vdd pmos_lvt l=20n nfin=16 $ enough gm to keep gain into Rfb
Nn1 y x vss vss nmos_lvt l=20n nfin=16 $ matches Np1, trip point near vdd/2

* restoring stage
* One stage only, because every gate here adds delay that grows at ss and shrinks
* at ff, and the whole clock path's delay must land inside the delay line at
* every corner.
Np2 ck y vdd vdd pmos_lvt l=20n nfin=10 $ 10:9 centres the ck duty at tt, ss and ff, also on a sine
Nn2 ck y vss vss nmos_lvt l=20n nfin=9 $ 10:9 centres the ck duty at tt, ss and ff, also on a sine

Cw_x x vss {0.15f*wire_scale*cap_scale}
Cw_y y vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_receiver
