* rx_input_switch: pad or vref onto the comparator input
.subckt rx_input_switch pad vref cal in vdd vss

* cal complement
Ncalp calb cal vdd vdd pmos_lvt l=20n nfin=1 $ static gate drive
Ncaln calb cal vss vss nmos_lvt l=20n nfin=1 $ static gate drive

* series gate, on when cal is low
Nseries in calb pad vss nmos_lvt l=20n nfin=10 $ series pole above 50 GHz at ss with a 0.35 V pad

* shunt gate, on when cal is high
Nshunt in cal vref vss nmos_lvt l=20n nfin=1 $ DC only, keeps the load on in small

* wire loads
Cw_calb calb vss {0.15f*wire_scale*cap_scale}
.ends rx_input_switch
