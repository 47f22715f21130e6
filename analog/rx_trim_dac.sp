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
* The capacitors are not exactly binary because a floating bottom plate still couples
* through its own wire load. Each value is chosen so that its on-minus-off step is binary.
Cn0 xn bn0 {0.077f*cap_scale}
Cp0 xp bp0 {0.077f*cap_scale}
Nsn0 bn0 trim0 vss vss nmos_lvt l=20n nfin=1 $ 0.4 ps with 0.08 fF
Nsp0 bp0 trimb0 vss vss nmos_lvt l=20n nfin=1 $ 0.4 ps with 0.08 fF
Cn1 xn bn1 {0.118f*cap_scale}
Cp1 xp bp1 {0.118f*cap_scale}
Nsn1 bn1 trim1 vss vss nmos_lvt l=20n nfin=1 $ 0.6 ps with 0.12 fF
Nsp1 bp1 trimb1 vss vss nmos_lvt l=20n nfin=1 $ 0.6 ps with 0.12 fF
Cn2 xn bn2 {0.186f*cap_scale}
Cp2 xp bp2 {0.186f*cap_scale}
Nsn2 bn2 trim2 vss vss nmos_lvt l=20n nfin=1 $ 1 ps with 0.19 fF
Nsp2 bp2 trimb2 vss vss nmos_lvt l=20n nfin=1 $ 1 ps with 0.19 fF
Cn3 xn bn3 {0.305f*cap_scale}
Cp3 xp bp3 {0.305f*cap_scale}
Nsn3 bn3 trim3 vss vss nmos_lvt l=20n nfin=1 $ 1.6 ps with 0.3 fF
Nsp3 bp3 trimb3 vss vss nmos_lvt l=20n nfin=1 $ 1.6 ps with 0.3 fF
Cn4 xn bn4 {0.523f*cap_scale}
Cp4 xp bp4 {0.523f*cap_scale}
Nsn4 bn4 trim4 vss vss nmos_lvt l=20n nfin=1 $ 2.8 ps with 0.5 fF
Nsp4 bp4 trimb4 vss vss nmos_lvt l=20n nfin=1 $ 2.8 ps with 0.5 fF
Cn5 xn bn5 {0.946f*cap_scale}
Cp5 xp bp5 {0.946f*cap_scale}
Nsn5 bn5 trim5 vss vss nmos_lvt l=20n nfin=2 $ 2.6 ps with 0.95 fF
Nsp5 bp5 trimb5 vss vss nmos_lvt l=20n nfin=2 $ 2.6 ps with 0.95 fF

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
