* rx_trim_dac: switched-capacitor offset trim on the comparator integration nodes
.subckt rx_trim_dac trim0 trim1 trim2 trim3 trim4 trim5 xp xn vdd vss

* bit complements
Ninv0p trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv0n trimb0 trim0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ninv1p trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv1n trimb1 trim1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ninv2p trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv2n trimb2 trim2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ninv3p trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv3n trimb3 trim3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ninv4p trimb4 trim4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv4n trimb4 trim4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ninv5p trimb5 trim5 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ninv5n trimb5 trim5 vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* A set bit loads xn, its complement loads xp, so a higher code raises the trip point.
* A floating bottom plate still couples through its own wire load, so each value is
* chosen to make its on-minus-off step binary rather than the capacitor itself.
* The MSB pair sits about 6% below that rule, set from the 31 to 32 step at ss.
* The xp side is 1.3 times the xn side and Cfix re-centres the range. The extra
* capacitance at low codes offsets the input pair's higher gain there, where the
* input common mode is lower, and keeps the steps even over the code range.
Cfix xn vss {0.585f*cap_scale}
Cn0 xn bn0 {0.084f*cap_scale}
Cp0 xp bp0 {0.123f*cap_scale}
Nsn0 bn0 trim0 vss vss nmos_lvt l=20n nfin=1 $ 0.5 ps with 0.084 fF
Nsp0 bp0 trimb0 vss vss nmos_lvt l=20n nfin=1 $ 0.7 ps with 0.123 fF
Cn1 xn bn1 {0.129f*cap_scale}
Cp1 xp bp1 {0.195f*cap_scale}
Nsn1 bn1 trim1 vss vss nmos_lvt l=20n nfin=1 $ 0.7 ps with 0.129 fF
Nsp1 bp1 trimb1 vss vss nmos_lvt l=20n nfin=1 $ 1.1 ps with 0.195 fF
Cn2 xn bn2 {0.205f*cap_scale}
Cp2 xp bp2 {0.32f*cap_scale}
Nsn2 bn2 trim2 vss vss nmos_lvt l=20n nfin=1 $ 1.1 ps with 0.205 fF
Nsp2 bp2 trimb2 vss vss nmos_lvt l=20n nfin=1 $ 1.7 ps with 0.32 fF
Cn3 xn bn3 {0.339f*cap_scale}
Cp3 xp bp3 {0.551f*cap_scale}
Nsn3 bn3 trim3 vss vss nmos_lvt l=20n nfin=1 $ 1.8 ps with 0.339 fF
Nsp3 bp3 trimb3 vss vss nmos_lvt l=20n nfin=1 $ 3.0 ps with 0.551 fF
Cn4 xn bn4 {0.593f*cap_scale}
Cp4 xp bp4 {1.0f*cap_scale}
Nsn4 bn4 trim4 vss vss nmos_lvt l=20n nfin=2 $ 1.6 ps with 0.593 fF
Nsp4 bp4 trimb4 vss vss nmos_lvt l=20n nfin=2 $ 2.7 ps with 1.0 fF
Cn5 xn bn5 {1.025f*cap_scale}
Cp5 xp bp5 {1.775f*cap_scale}
Nsn5 bn5 trim5 vss vss nmos_lvt l=20n nfin=4 $ 1.4 ps with 1.025 fF
Nsp5 bp5 trimb5 vss vss nmos_lvt l=20n nfin=4 $ 2.4 ps with 1.775 fF

* wire loads
Cw_trimb0 trimb0 vss {0.15f*wire_scale*cap_scale}
Cw_trimb1 trimb1 vss {0.15f*wire_scale*cap_scale}
Cw_trimb2 trimb2 vss {0.15f*wire_scale*cap_scale}
Cw_trimb3 trimb3 vss {0.15f*wire_scale*cap_scale}
Cw_trimb4 trimb4 vss {0.15f*wire_scale*cap_scale}
Cw_trimb5 trimb5 vss {0.15f*wire_scale*cap_scale}
Cw_bn0 bn0 vss {0.15f*wire_scale*cap_scale}
Cw_bp0 bp0 vss {0.15f*wire_scale*cap_scale}
Cw_bn1 bn1 vss {0.15f*wire_scale*cap_scale}
Cw_bp1 bp1 vss {0.15f*wire_scale*cap_scale}
Cw_bn2 bn2 vss {0.15f*wire_scale*cap_scale}
Cw_bp2 bp2 vss {0.15f*wire_scale*cap_scale}
Cw_bn3 bn3 vss {0.15f*wire_scale*cap_scale}
Cw_bp3 bp3 vss {0.15f*wire_scale*cap_scale}
Cw_bn4 bn4 vss {0.15f*wire_scale*cap_scale}
Cw_bp4 bp4 vss {0.15f*wire_scale*cap_scale}
Cw_bn5 bn5 vss {0.15f*wire_scale*cap_scale}
Cw_bp5 bp5 vss {0.15f*wire_scale*cap_scale}
.ends rx_trim_dac
