* rx_bias: bench current to comparator tails and delay line
.subckt rx_bias ibias bias_cmp bias_dly vdd vss
* reference diode, 20 uA from the bench, 10 uA a fin
Npref ibias ibias vdd vdd pmos_lvt l=20n nfin=2
* comparator tail gate bias
Rcmp ibias bias_cmp {2000*res_scale}
Ccmp bias_cmp vdd {20f*cap_scale}
* copy into the NMOS diode for the delay line
Npcopy nd ibias vdd vdd pmos_lvt l=20n nfin=2
Nndio nd nd vss vss nmos_lvt l=20n nfin=2
Rdly nd bias_dly {2000*res_scale}
Cdly bias_dly vss {20f*cap_scale}
Cw1 nd vss {0.15f*wire_scale*cap_scale}
.ends rx_bias
