* rx_input_switch: pad or vref onto the comparator input, and vref onto its reference input
.subckt rx_input_switch pad vref cal in ref vdd vss

* cal complement
Ncalp calb cal vdd vdd pmos_lvt l=20n nfin=1 $ static gate drive
Ncaln calb cal vss vss nmos_lvt l=20n nfin=1 $ static gate drive

* series gate, on when cal is low
Nseries in calb pad vss nmos_lvt l=20n nfin=10 $ series pole 58 GHz at ss (input_switch_tb, schematic) with the shunt's drain on in

* shunt gate, on when cal is high
* The input pair kicks in at every clock edge. The shunt must pull it back as fast as the
* series gate does on data, or the trip moves in calibration.
Nshunt in cal vref vss nmos_lvt l=20n nfin=10 $ same resistance as Nseries, so the kick settles alike in both modes

* reference gate, always on
* The input pair kicks both of its gates at every clock edge. With vref straight on the
* reference gate and the pad behind Nseries, the kicks settled apart and the trip sat at
* -10.6 mV in calibration and -9.8 mV on data at code 32 (calibration bench, tt, schematic);
* with this gate in the reference path it is +1.8 and +2.4 mV, as with no switch at all.
Nref ref vdd vref vss nmos_lvt l=20n nfin=11 $ about Nseries, so both inputs see one source resistance; the extra fin centres the code-32 trip

* wire loads
Cw_calb calb vss {0.15f*wire_scale*cap_scale}
Cw_ref ref vss {0.15f*wire_scale*cap_scale}
.ends rx_input_switch
