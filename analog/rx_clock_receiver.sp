* rx_clock_receiver: AC-coupled feedback inverter, restoring inverter and clock spine driver
.subckt rx_clock_receiver pad ck vdd vss

* input coupling and self-bias
Cac pad x {200f*cap_scale}
Rfb x y {2.5k*res_scale}

* gain stage, biased at its own trip point
Np1 y x vdd vdd pmos_lvt l=20n nfin=80 $ fast edges into the restoring stage; at 16 fins the path was 13 ps slower
Nn1 y x vss vss nmos_lvt l=20n nfin=80 $ matches Np1, trip point near vdd/2

* restoring stage
Np2 z y vdd vdd pmos_lvt l=20n nfin=96 $ fanout of about five into the driver; equal fins centre the ck duty
Nn2 z y vss vss nmos_lvt l=20n nfin=96 $ fanout of about five into the driver; equal fins centre the ck duty

* spine driver
* The output is inverted, and the slice takes its ck from the buffer's complement output.
* A third stage here would keep the polarity but add about 8 ps, and the whole fixed path
* must keep the eye centre inside the delay line at every corner.
Np3 ck z vdd vdd pmos_lvt l=20n nfin=480 $ 570 fF of spine and 16 line inputs
Nn3 ck z vss vss nmos_lvt l=20n nfin=400 $ 570 fF of spine and 16 line inputs

Cw_x x vss {0.15f*wire_scale*cap_scale}
Cw_y y vss {0.15f*wire_scale*cap_scale}
Cw_z z vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_receiver
