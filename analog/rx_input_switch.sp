* rx_input_switch: pad or vref onto the comparator input, and vref onto its reference input
.subckt rx_input_switch pad vref cal in ref vdd vss

* The input pair kicks both of its gates at every clock edge, and each kick settles through
* its gate here while the comparator integrates. An NMOS gate loses conductance as its
* source rises, and at the trim's top the input sits 60 mV above the reference, so the two
* kicks settle apart and the trip is pulled toward vref. The gates are sized so that both
* kicks have settled alike whatever the input's level.

* cal complement
Ncalp calb cal vdd vdd pmos_lvt l=20n nfin=1 $ static gate drive
Ncaln calb cal vss vss nmos_lvt l=20n nfin=1 $ static gate drive

* series gate, on when cal is low
Nseries in calb pad vss nmos_lvt l=20n nfin=30 $ code 63 trips at +61.2 mV at ss, against +58.8 mV with 10 fins (trim_dac bench); series pole 147 GHz at ss

* shunt gate, on when cal is high
* The shunt must pull the kick back as fast as the series gate does on data, or the trip
* moves in calibration.
Nshunt in cal vref vss nmos_lvt l=20n nfin=30 $ same as Nseries, so the kick settles alike in both modes

* reference gate, always on
* With vref straight on the reference gate and the pad behind the series gate, the kicks
* settled apart and the trip moved by about 10 mV at code 32 (calibration bench, tt).
Nref ref vdd vref vss nmos_lvt l=20n nfin=33 $ about Nseries, so both inputs see one source resistance; the extra fins centre the code-32 trip

* wire loads
Cw_calb calb vss {0.15f*wire_scale*cap_scale}
Cw_ref ref vss {0.15f*wire_scale*cap_scale}
.ends rx_input_switch
