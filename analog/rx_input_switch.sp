* rx_input_switch: pad or vref onto the comparator input
.subckt rx_input_switch pad vref cal in vdd vss

* cal complement
Ncalp calb cal vdd vdd pmos_lvt l=20n nfin=1 $ static gate drive
Ncaln calb cal vss vss nmos_lvt l=20n nfin=1 $ static gate drive

* series gate, on when cal is low
Nseries in calb pad vss nmos_lvt l=20n nfin=10 $ series pole 58 GHz at ss (input_switch_tb, schematic) with the shunt's drain on in

* shunt gate, on when cal is high
* The input pair kicks in at every clock edge. The shunt must pull it back as fast as the
* series gate does on data, or the trip moves in calibration.
Nshunt in cal vref vss nmos_lvt l=20n nfin=10 $ same resistance as Nseries, so the kick settles alike in both modes

* wire loads
Cw_calb calb vss {0.15f*wire_scale*cap_scale}
.ends rx_input_switch
