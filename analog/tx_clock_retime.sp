* tx_clock_retime: the divider's ck2 retimed on ck8 I rising, then on ck8 Q falling, for the word stage
* The flops have no reset, because ck2 is held while the dividers are in reset and both flops follow it.
.subckt tx_clock_retime ck2 ck2b ck8i ck8ib ck8q ck8qb ck2w ck2wb vdd vss

* first master, open while ck8i is low, im = ck2
Nimup1 imu1 ck2b vdd vdd pmos_lvt l=20n nfin=4 $ two-high stack, ck2 settles 80 ps ahead
Nimup2 im ck8i imu1 vdd pmos_lvt l=20n nfin=4 $ two-high stack
Nimdn1 im ck8ib imd1 vss nmos_lvt l=20n nfin=3 $ two-high stack, matches pull-up
Nimdn2 imd1 ck2b vss vss nmos_lvt l=20n nfin=3 $ two-high stack
Nimbup1 imbu1 ck2 vdd vdd pmos_lvt l=20n nfin=4 $ mirror of the im side
Nimbup2 imb ck8i imbu1 vdd pmos_lvt l=20n nfin=4 $ mirror of the im side
Nimbdn1 imb ck8ib imbd1 vss nmos_lvt l=20n nfin=3 $ mirror of the im side
Nimbdn2 imbd1 ck2 vss vss nmos_lvt l=20n nfin=3 $ mirror of the im side

* first master keepers, on while ck8i is high
Nimkp1 imk1 imb vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nimkp2 im ck8ib imk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nimkn1 im ck8i imk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nimkn2 imk2 imb vss vss nmos_lvt l=20n nfin=1 $ holder only
Nimbkp1 imbk1 im vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nimbkp2 imb ck8ib imbk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nimbkn1 imb ck8i imbk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nimbkn2 imbk2 im vss vss nmos_lvt l=20n nfin=1 $ holder only

* first slave, open while ck8i is high, is = im
Nisup1 isu1 imb vdd vdd pmos_lvt l=20n nfin=4 $ as the divider's slave
Nisup2 is ck8ib isu1 vdd pmos_lvt l=20n nfin=4 $ as the divider's slave
Nisdn1 is ck8i isd1 vss nmos_lvt l=20n nfin=3 $ as the divider's slave
Nisdn2 isd1 imb vss vss nmos_lvt l=20n nfin=3 $ as the divider's slave
Nisbup1 isbu1 im vdd vdd pmos_lvt l=20n nfin=4 $ mirror of the is side
Nisbup2 isb ck8ib isbu1 vdd pmos_lvt l=20n nfin=4 $ mirror of the is side
Nisbdn1 isb ck8i isbd1 vss nmos_lvt l=20n nfin=3 $ mirror of the is side
Nisbdn2 isbd1 im vss vss nmos_lvt l=20n nfin=3 $ mirror of the is side

* first slave keepers, on while ck8i is low
Niskp1 isk1 isb vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Niskp2 is ck8i isk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Niskn1 is ck8ib isk2 vss nmos_lvt l=20n nfin=1 $ holder only
Niskn2 isk2 isb vss vss nmos_lvt l=20n nfin=1 $ holder only
Nisbkp1 isbk1 is vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nisbkp2 isb ck8i isbk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nisbkn1 isb ck8ib isbk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nisbkn2 isbk2 is vss vss nmos_lvt l=20n nfin=1 $ holder only

* second master, open while ck8q is high (ck8qb low), qm = is
Nqmup1 qmu1 isb vdd vdd pmos_lvt l=20n nfin=4 $ two-high stack, is settles 80 ps ahead
Nqmup2 qm ck8qb qmu1 vdd pmos_lvt l=20n nfin=4 $ two-high stack
Nqmdn1 qm ck8q qmd1 vss nmos_lvt l=20n nfin=3 $ two-high stack, matches pull-up
Nqmdn2 qmd1 isb vss vss nmos_lvt l=20n nfin=3 $ two-high stack
Nqmbup1 qmbu1 is vdd vdd pmos_lvt l=20n nfin=4 $ mirror of the qm side
Nqmbup2 qmb ck8qb qmbu1 vdd pmos_lvt l=20n nfin=4 $ mirror of the qm side
Nqmbdn1 qmb ck8q qmbd1 vss nmos_lvt l=20n nfin=3 $ mirror of the qm side
Nqmbdn2 qmbd1 is vss vss nmos_lvt l=20n nfin=3 $ mirror of the qm side

* second master keepers, on while ck8q is low
Nqmkp1 qmk1 qmb vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nqmkp2 qm ck8q qmk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nqmkn1 qm ck8qb qmk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nqmkn2 qmk2 qmb vss vss nmos_lvt l=20n nfin=1 $ holder only
Nqmbkp1 qmbk1 qm vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nqmbkp2 qmb ck8q qmbk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nqmbkn1 qmb ck8qb qmbk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nqmbkn2 qmbk2 qm vss vss nmos_lvt l=20n nfin=1 $ holder only

* second slave, open while ck8q is low, qs = qm
Nqsup1 qsu1 qmb vdd vdd pmos_lvt l=20n nfin=4 $ sets ck-to-q, as the divider's slave
Nqsup2 qs ck8q qsu1 vdd pmos_lvt l=20n nfin=4 $ sets ck-to-q
Nqsdn1 qs ck8qb qsd1 vss nmos_lvt l=20n nfin=3 $ sets ck-to-q
Nqsdn2 qsd1 qmb vss vss nmos_lvt l=20n nfin=3 $ sets ck-to-q
Nqsbup1 qsbu1 qm vdd vdd pmos_lvt l=20n nfin=4 $ mirror of the qs side
Nqsbup2 qsb ck8q qsbu1 vdd pmos_lvt l=20n nfin=4 $ mirror of the qs side
Nqsbdn1 qsb ck8qb qsbd1 vss nmos_lvt l=20n nfin=3 $ mirror of the qs side
Nqsbdn2 qsbd1 qm vss vss nmos_lvt l=20n nfin=3 $ mirror of the qs side

* second slave keepers, on while ck8q is high
Nqskp1 qsk1 qsb vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nqskp2 qs ck8qb qsk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nqskn1 qs ck8q qsk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nqskn2 qsk2 qsb vss vss nmos_lvt l=20n nfin=1 $ holder only
Nqsbkp1 qsbk1 qs vdd vdd pmos_lvt l=20n nfin=1 $ holder only
Nqsbkp2 qsb ck8qb qsbk1 vdd pmos_lvt l=20n nfin=1 $ holder only
Nqsbkn1 qsb ck8q qsbk2 vss nmos_lvt l=20n nfin=1 $ holder only
Nqsbkn2 qsbk2 qs vss vss nmos_lvt l=20n nfin=1 $ holder only

* output buffers
Nwp ck2w qsb vdd vdd pmos_lvt l=20n nfin=4 $ as the divider's, drives the word stage's clock root
Nwn ck2w qsb vss vss nmos_lvt l=20n nfin=3 $ balances rise and fall
Nwbp ck2wb qs vdd vdd pmos_lvt l=20n nfin=4 $ same as ck2w
Nwbn ck2wb qs vss vss nmos_lvt l=20n nfin=3 $ same as ck2w

* wire loads
Cw_im im vss {0.15f*wire_scale*cap_scale}
Cw_imb imb vss {0.15f*wire_scale*cap_scale}
Cw_is is vss {0.15f*wire_scale*cap_scale}
Cw_isb isb vss {0.15f*wire_scale*cap_scale}
Cw_imu1 imu1 vss {0.15f*wire_scale*cap_scale}
Cw_imd1 imd1 vss {0.15f*wire_scale*cap_scale}
Cw_imbu1 imbu1 vss {0.15f*wire_scale*cap_scale}
Cw_imbd1 imbd1 vss {0.15f*wire_scale*cap_scale}
Cw_imk1 imk1 vss {0.15f*wire_scale*cap_scale}
Cw_imk2 imk2 vss {0.15f*wire_scale*cap_scale}
Cw_imbk1 imbk1 vss {0.15f*wire_scale*cap_scale}
Cw_imbk2 imbk2 vss {0.15f*wire_scale*cap_scale}
Cw_isu1 isu1 vss {0.15f*wire_scale*cap_scale}
Cw_isd1 isd1 vss {0.15f*wire_scale*cap_scale}
Cw_isbu1 isbu1 vss {0.15f*wire_scale*cap_scale}
Cw_isbd1 isbd1 vss {0.15f*wire_scale*cap_scale}
Cw_isk1 isk1 vss {0.15f*wire_scale*cap_scale}
Cw_isk2 isk2 vss {0.15f*wire_scale*cap_scale}
Cw_isbk1 isbk1 vss {0.15f*wire_scale*cap_scale}
Cw_isbk2 isbk2 vss {0.15f*wire_scale*cap_scale}
Cw_qm qm vss {0.15f*wire_scale*cap_scale}
Cw_qmb qmb vss {0.15f*wire_scale*cap_scale}
Cw_qs qs vss {0.15f*wire_scale*cap_scale}
Cw_qsb qsb vss {0.15f*wire_scale*cap_scale}
Cw_qmu1 qmu1 vss {0.15f*wire_scale*cap_scale}
Cw_qmd1 qmd1 vss {0.15f*wire_scale*cap_scale}
Cw_qmbu1 qmbu1 vss {0.15f*wire_scale*cap_scale}
Cw_qmbd1 qmbd1 vss {0.15f*wire_scale*cap_scale}
Cw_qmk1 qmk1 vss {0.15f*wire_scale*cap_scale}
Cw_qmk2 qmk2 vss {0.15f*wire_scale*cap_scale}
Cw_qmbk1 qmbk1 vss {0.15f*wire_scale*cap_scale}
Cw_qmbk2 qmbk2 vss {0.15f*wire_scale*cap_scale}
Cw_qsu1 qsu1 vss {0.15f*wire_scale*cap_scale}
Cw_qsd1 qsd1 vss {0.15f*wire_scale*cap_scale}
Cw_qsbu1 qsbu1 vss {0.15f*wire_scale*cap_scale}
Cw_qsbd1 qsbd1 vss {0.15f*wire_scale*cap_scale}
Cw_qsk1 qsk1 vss {0.15f*wire_scale*cap_scale}
Cw_qsk2 qsk2 vss {0.15f*wire_scale*cap_scale}
Cw_qsbk1 qsbk1 vss {0.15f*wire_scale*cap_scale}
Cw_qsbk2 qsbk2 vss {0.15f*wire_scale*cap_scale}
.ends tx_clock_retime
