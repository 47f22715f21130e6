* rx_trim_dac: MOS-capacitor offset trim on the comparator integration nodes
.subckt rx_trim_dac trim0 trim1 trim2 trim3 trim4 trim5 xp xn vdd vss

* Each bit is a PMOS capacitor with its gate on an integration node and its source and
* drain on a plate driven to vdd (inverted channel, about 0.067 fF a fin at tt) or to vss
* (off, overlap only, about 0.023 fF a fin). No plate floats, so the plates' wire loads
* take no weight. A set bit turns its xn fins on and its xp fins off. Every bit toggles
* two fins per LSB, so the weights are binary by construction.
* Bits 3 to 5 put 1.29 times as many fins on xp as on xn, and Nfixn and Nfixp centre the range.
* This trims the excess of the low-code steps, which comes from the input moving while
* vref stays. Each plate driver has one fin for each fin it drives: with smaller drivers
* the plates of the large bits bounce with the integration nodes and those bits lose weight.

* plate drivers, one fin for every capacitor fin they drive
Ninvp0 trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ drives 1 xp fin
Ninvn0 trimb0 trim0 vss vss nmos_lvt l=20n nfin=1 $ drives 1 xp fin
Nbufp0 trimt0 trimb0 vdd vdd pmos_lvt l=20n nfin=1 $ drives 1 xn fin
Nbufn0 trimt0 trimb0 vss vss nmos_lvt l=20n nfin=1 $ drives 1 xn fin
Ninvp1 trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=2 $ drives 2 xp fins
Ninvn1 trimb1 trim1 vss vss nmos_lvt l=20n nfin=2 $ drives 2 xp fins
Nbufp1 trimt1 trimb1 vdd vdd pmos_lvt l=20n nfin=2 $ drives 2 xn fins
Nbufn1 trimt1 trimb1 vss vss nmos_lvt l=20n nfin=2 $ drives 2 xn fins
Ninvp2 trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=4 $ drives 4 xp fins
Ninvn2 trimb2 trim2 vss vss nmos_lvt l=20n nfin=4 $ drives 4 xp fins
Nbufp2 trimt2 trimb2 vdd vdd pmos_lvt l=20n nfin=4 $ drives 4 xn fins
Nbufn2 trimt2 trimb2 vss vss nmos_lvt l=20n nfin=4 $ drives 4 xn fins
Ninvp3 trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=9 $ drives 9 xp fins
Ninvn3 trimb3 trim3 vss vss nmos_lvt l=20n nfin=9 $ drives 9 xp fins
Nbufp3 trimt3 trimb3 vdd vdd pmos_lvt l=20n nfin=7 $ drives 7 xn fins
Nbufn3 trimt3 trimb3 vss vss nmos_lvt l=20n nfin=7 $ drives 7 xn fins
Ninvp4 trimb4 trim4 vdd vdd pmos_lvt l=20n nfin=18 $ drives 18 xp fins
Ninvn4 trimb4 trim4 vss vss nmos_lvt l=20n nfin=18 $ drives 18 xp fins
Nbufp4 trimt4 trimb4 vdd vdd pmos_lvt l=20n nfin=14 $ drives 14 xn fins
Nbufn4 trimt4 trimb4 vss vss nmos_lvt l=20n nfin=14 $ drives 14 xn fins
Ninvp5 trimb5 trim5 vdd vdd pmos_lvt l=20n nfin=36 $ drives 36 xp fins
Ninvn5 trimb5 trim5 vss vss nmos_lvt l=20n nfin=36 $ drives 36 xp fins
Nbufp5 trimt5 trimb5 vdd vdd pmos_lvt l=20n nfin=28 $ drives 28 xn fins
Nbufn5 trimt5 trimb5 vss vss nmos_lvt l=20n nfin=28 $ drives 28 xn fins

* capacitors
Nvn0 trimt0 xn trimt0 vdd pmos_lvt l=20n nfin=1 $ bit 0, 2 fins
Nvp0 trimb0 xp trimb0 vdd pmos_lvt l=20n nfin=1 $ bit 0, 2 fins
Nvn1 trimt1 xn trimt1 vdd pmos_lvt l=20n nfin=2 $ bit 1, 4 fins
Nvp1 trimb1 xp trimb1 vdd pmos_lvt l=20n nfin=2 $ bit 1, 4 fins
Nvn2 trimt2 xn trimt2 vdd pmos_lvt l=20n nfin=4 $ bit 2, 8 fins
Nvp2 trimb2 xp trimb2 vdd pmos_lvt l=20n nfin=4 $ bit 2, 8 fins
Nvn3 trimt3 xn trimt3 vdd pmos_lvt l=20n nfin=7 $ bit 3, 16 fins
Nvp3 trimb3 xp trimb3 vdd pmos_lvt l=20n nfin=9 $ bit 3, 16 fins
Nvn4 trimt4 xn trimt4 vdd pmos_lvt l=20n nfin=14 $ bit 4, 32 fins
Nvp4 trimb4 xp trimb4 vdd pmos_lvt l=20n nfin=18 $ bit 4, 32 fins
Nvn5 trimt5 xn trimt5 vdd pmos_lvt l=20n nfin=28 $ bit 5, 64 fins
Nvp5 trimb5 xp trimb5 vdd pmos_lvt l=20n nfin=36 $ bit 5, 64 fins
Nfixn vdd xn vdd vdd pmos_lvt l=20n nfin=14 $ centres the range, 10 fins more than Nfixp
Nfixp vdd xp vdd vdd pmos_lvt l=20n nfin=4 $ with Nfixn, cuts the ff step to 2.84 mV

* wire loads
Cw_trimb0 trimb0 vss {0.15f*wire_scale*cap_scale}
Cw_trimb1 trimb1 vss {0.15f*wire_scale*cap_scale}
Cw_trimb2 trimb2 vss {0.15f*wire_scale*cap_scale}
Cw_trimb3 trimb3 vss {0.15f*wire_scale*cap_scale}
Cw_trimb4 trimb4 vss {0.15f*wire_scale*cap_scale}
Cw_trimb5 trimb5 vss {0.15f*wire_scale*cap_scale}
Cw_trimt0 trimt0 vss {0.15f*wire_scale*cap_scale}
Cw_trimt1 trimt1 vss {0.15f*wire_scale*cap_scale}
Cw_trimt2 trimt2 vss {0.15f*wire_scale*cap_scale}
Cw_trimt3 trimt3 vss {0.15f*wire_scale*cap_scale}
Cw_trimt4 trimt4 vss {0.15f*wire_scale*cap_scale}
Cw_trimt5 trimt5 vss {0.15f*wire_scale*cap_scale}
.ends rx_trim_dac
