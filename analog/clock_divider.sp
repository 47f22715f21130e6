* clock_divider: differential C2MOS master-slave toggle with reset
.subckt clock_divider ck ckb rst q qb vdd vss

* reset inverter
Nrstp rstb rst vdd vdd pmos_lvt l=20n nfin=2 $ drives four reset gates
Nrstn rstb rst vss vss nmos_lvt l=20n nfin=1 $ drives four reset gates

* master, open while ck is low, m = not s
* The reset devices sit in series with the forward stacks so reset never fights a transparent latch.
Nmup1 mu1 rst vdd vdd pmos_lvt l=20n nfin=4 $ three-high stack, settles within a half period at ss
Nmup2 mu2 s mu1 vdd pmos_lvt l=20n nfin=4 $ three-high stack
Nmup3 m ck mu2 vdd pmos_lvt l=20n nfin=4 $ three-high stack
Nmdn1 m ckb md1 vss nmos_lvt l=20n nfin=3 $ two-high stack, matches pull-up
Nmdn2 md1 s vss vss nmos_lvt l=20n nfin=3 $ two-high stack
Nmrst m rst vss vss nmos_lvt l=20n nfin=2 $ wins against the one-fin keeper
Nmbup1 mbu1 sb vdd vdd pmos_lvt l=20n nfin=4 $ two-high stack, PMOS weaker per fin
Nmbup2 mb ck mbu1 vdd pmos_lvt l=20n nfin=4 $ two-high stack
Nmbdn1 mb ckb mbd1 vss nmos_lvt l=20n nfin=3 $ three-high stack
Nmbdn2 mbd1 sb mbd2 vss nmos_lvt l=20n nfin=3 $ three-high stack
Nmbdn3 mbd2 rstb vss vss nmos_lvt l=20n nfin=3 $ three-high stack
Nmbrst mb rstb vdd vdd pmos_lvt l=20n nfin=2 $ wins against the one-fin keeper

* master keepers, on while ck is high
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nmkp2 m ckb mk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nmkn1 m ck mk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nmkn2 mk2 mb vss vss nmos_lvt l=20n nfin=1 $ holder only
Nmbkp1 mbk1 m vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nmbkp2 mb ckb mbk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nmbkn1 mb ck mbk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nmbkn2 mbk2 m vss vss nmos_lvt l=20n nfin=1 $ holder only

* slave, open while ck is high, s = not mb, sb = not m
Nsup1 su1 mb vdd vdd pmos_lvt l=20n nfin=4 $ sets ck-to-q, PMOS weaker per fin
Nsup2 s ckb su1 vdd pmos_lvt l=20n nfin=4 $ sets ck-to-q
Nsdn1 s ck sd1 vss nmos_lvt l=20n nfin=3 $ sets ck-to-q
Nsdn2 sd1 mb vss vss nmos_lvt l=20n nfin=3 $ sets ck-to-q
Nsbup1 sbu1 m vdd vdd pmos_lvt l=20n nfin=4 $ mirror of the s side
Nsbup2 sb ckb sbu1 vdd pmos_lvt l=20n nfin=4 $ mirror of the s side
Nsbdn1 sb ck sbd1 vss nmos_lvt l=20n nfin=3 $ mirror of the s side
Nsbdn2 sbd1 m vss vss nmos_lvt l=20n nfin=3 $ mirror of the s side
Nsrst s rst vss vss nmos_lvt l=20n nfin=2 $ overrides the keeper while ck is low
Nsbrst sb rstb vdd vdd pmos_lvt l=20n nfin=2 $ overrides the keeper while ck is low

* slave keepers, on while ck is low
Nskp1 sk1 sb vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nskp2 s ck sk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nskn1 s ckb sk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nskn2 sk2 sb vss vss nmos_lvt l=20n nfin=1 $ holder only
Nsbkp1 sbk1 s vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nsbkp2 sb ck sbk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nsbkn1 sb ckb sbk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nsbkn2 sbk2 s vss vss nmos_lvt l=20n nfin=1 $ holder only

* output buffers
Nqp q sb vdd vdd pmos_lvt l=20n nfin=4 $ a few fF of clock load in about 5 ps
Nqn q sb vss vss nmos_lvt l=20n nfin=3 $ balances rise and fall
Nqbp qb s vdd vdd pmos_lvt l=20n nfin=4 $ same as q
Nqbn qb s vss vss nmos_lvt l=20n nfin=3 $ same as q

* wire loads
Cw_rstb rstb vss {0.15f*wire_scale*cap_scale}
Cw_m m vss {0.15f*wire_scale*cap_scale}
Cw_mb mb vss {0.15f*wire_scale*cap_scale}
Cw_s s vss {0.15f*wire_scale*cap_scale}
Cw_sb sb vss {0.15f*wire_scale*cap_scale}
Cw_mu1 mu1 vss {0.15f*wire_scale*cap_scale}
Cw_mu2 mu2 vss {0.15f*wire_scale*cap_scale}
Cw_md1 md1 vss {0.15f*wire_scale*cap_scale}
Cw_mbu1 mbu1 vss {0.15f*wire_scale*cap_scale}
Cw_mbd1 mbd1 vss {0.15f*wire_scale*cap_scale}
Cw_mbd2 mbd2 vss {0.15f*wire_scale*cap_scale}
Cw_mk1 mk1 vss {0.15f*wire_scale*cap_scale}
Cw_mk2 mk2 vss {0.15f*wire_scale*cap_scale}
Cw_mbk1 mbk1 vss {0.15f*wire_scale*cap_scale}
Cw_mbk2 mbk2 vss {0.15f*wire_scale*cap_scale}
Cw_su1 su1 vss {0.15f*wire_scale*cap_scale}
Cw_sd1 sd1 vss {0.15f*wire_scale*cap_scale}
Cw_sbu1 sbu1 vss {0.15f*wire_scale*cap_scale}
Cw_sbd1 sbd1 vss {0.15f*wire_scale*cap_scale}
Cw_sk1 sk1 vss {0.15f*wire_scale*cap_scale}
Cw_sk2 sk2 vss {0.15f*wire_scale*cap_scale}
Cw_sbk1 sbk1 vss {0.15f*wire_scale*cap_scale}
Cw_sbk2 sbk2 vss {0.15f*wire_scale*cap_scale}
.ends clock_divider
