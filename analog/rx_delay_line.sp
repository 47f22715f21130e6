* rx_delay_line: current-starved stages with thermometer-switched loads
.subckt rx_delay_line ck_in code0 code1 code2 code3 code4 bias ck_out vdd vss

* PMOS starving bias
Nnref pbias bias vss vss nmos_lvt l=20n nfin=2 $ reference current for the PMOS side
Npdio pbias pbias vdd vdd pmos_lvt l=20n nfin=2 $ diode, sets the PMOS copy ratio
Cbn bias vss {50f*cap_scale}
Cbp pbias vdd {50f*cap_scale}

* starved stage a
Npsa spa pbias vdd vdd pmos_lvt l=20n nfin=12 $ six times the diode, 120 uA
Npwa a ck_in spa vdd pmos_lvt l=20n nfin=10 $ stronger than Nps, so Nps sets the current
Nnwa a ck_in sna vss nmos_lvt l=20n nfin=8 $ stronger than Nns, so Nns sets the current
Nnsa sna bias vss vss nmos_lvt l=20n nfin=12 $ 120 uA at 10 uA a fin

* starved stage b
Npsb spb pbias vdd vdd pmos_lvt l=20n nfin=12 $ six times the diode, 120 uA
Npwb b a spb vdd pmos_lvt l=20n nfin=10 $ stronger than Nps, so Nps sets the current
Nnwb b a snb vss nmos_lvt l=20n nfin=8 $ stronger than Nns, so Nns sets the current
Nnsb snb bias vss vss nmos_lvt l=20n nfin=12 $ 120 uA at 10 uA a fin
Npr1 r1 b vdd vdd pmos_lvt l=20n nfin=2 $ restores the starved edge
Nnr1 r1 b vss vss nmos_lvt l=20n nfin=2 $ restores the starved edge

* starved stage c
Npsc spc pbias vdd vdd pmos_lvt l=20n nfin=12 $ six times the diode, 120 uA
Npwc c r1 spc vdd pmos_lvt l=20n nfin=10 $ stronger than Nps, so Nps sets the current
Nnwc c r1 snc vss nmos_lvt l=20n nfin=8 $ stronger than Nns, so Nns sets the current
Nnsc snc bias vss vss nmos_lvt l=20n nfin=12 $ 120 uA at 10 uA a fin

* starved stage d
Npsd spd pbias vdd vdd pmos_lvt l=20n nfin=12 $ six times the diode, 120 uA
Npwd d c spd vdd pmos_lvt l=20n nfin=10 $ stronger than Nps, so Nps sets the current
Nnwd d c snd vss nmos_lvt l=20n nfin=8 $ stronger than Nns, so Nns sets the current
Nnsd snd bias vss vss nmos_lvt l=20n nfin=12 $ 120 uA at 10 uA a fin
Npr2 r2 d vdd vdd pmos_lvt l=20n nfin=2 $ restores the starved edge
Nnr2 r2 d vss vss nmos_lvt l=20n nfin=2 $ restores the starved edge

* output driver
Npo ck_out r2 vdd vdd pmos_lvt l=20n nfin=4 $ clock buffer, register clocks and wire
Nno ck_out r2 vss vss nmos_lvt l=20n nfin=4 $ clock buffer, register clocks and wire

* code register on the line's own output
Xreg0 vss vdd ck_out code0 qn0 DFFHQNx1_ASAP7_75t_L
Xreg1 vss vdd ck_out code1 qn1 DFFHQNx1_ASAP7_75t_L
Xreg2 vss vdd ck_out code2 qn2 DFFHQNx1_ASAP7_75t_L
Xreg3 vss vdd ck_out code3 qn3 DFFHQNx1_ASAP7_75t_L
Xreg4 vss vdd ck_out code4 qn4 DFFHQNx1_ASAP7_75t_L
Npq0 c0 qn0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnq0 c0 qn0 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npq1 c1 qn1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnq1 c1 qn1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npq2 c2 qn2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnq2 c2 qn2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npq3 c3 qn3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnq3 c3 qn3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npq4 c4 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnq4 c4 qn4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic

* low bits, complement of a 7-wide thermometer (nl4 is qn2)
Nnnl10 nl1 c0 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl11 nl1 c1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl12 nl1 c2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl10 nl1s0 c0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl11 nl1s1 c1 nl1s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl12 nl1 c2 nl1s1 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl20 nl2 c1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl21 nl2 c2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl20 nl2s0 c1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl21 nl2 c2 nl2s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnl3a nl3 c2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnl3b nl3 c1 nl3s vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnl3c nl3s c0 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npl3a nl3p c2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npl3b nl3 c1 nl3p vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npl3c nl3 c0 nl3p vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnl5a nl5 c2 nl5s vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnl5b nl5s c1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnl5c nl5s c0 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npl5a nl5 c2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npl5b nl5 c1 nl5p vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npl5c nl5p c0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl60 nl6 c1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl61 nl6 c2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl60 nl6 c1 nl6s0 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl61 nl6s0 c2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl70 nl7 c0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl71 nl7 c1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npnl72 nl7 c2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl70 nl7 c0 nl7s0 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl71 nl7s0 c1 nl7s1 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnnl72 nl7s1 c2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic

* high bits, row selects
Npt80 t8 qn3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt81 t8 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt80 t8 qn3 t8s0 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt81 t8s0 qn4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt240 t24 qn3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt241 t24 qn4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt240 t24s0 qn3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt241 t24 qn4 t24s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnng10 ng1 c3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnng11 ng1 c4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npng10 ng1s0 c3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npng11 ng1 c4 ng1s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npng30 ng3 c3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npng31 ng3 c4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnng30 ng3 c3 ng3s0 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnng31 ng3s0 c4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npne10 ne1 c3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npne11 ne1 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnne10 ne1 c3 ne1s0 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnne11 ne1s0 qn4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npne20 ne2 c4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npne21 ne2 qn3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnne20 ne2 c4 ne2s0 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnne21 ne2s0 qn3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic

* one gate a load, t = g or (e and l) from complements
Nnt1a t1 ng1 q1 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt1b q1 t8 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt1c q1 nl1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt1a t1 ng1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt1b t1 t8 p1 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt1c p1 nl1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt2a t2 ng1 q2 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt2b q2 t8 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt2c q2 nl2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt2a t2 ng1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt2b t2 t8 p2 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt2c p2 nl2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt3a t3 ng1 q3 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt3b q3 t8 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt3c q3 nl3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt3a t3 ng1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt3b t3 t8 p3 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt3c p3 nl3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt4a t4 ng1 q4 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt4b q4 t8 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt4c q4 qn2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt4a t4 ng1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt4b t4 t8 p4 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt4c p4 qn2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt5a t5 ng1 q5 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt5b q5 t8 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt5c q5 nl5 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt5a t5 ng1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt5b t5 t8 p5 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt5c p5 nl5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt6a t6 ng1 q6 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt6b q6 t8 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt6c q6 nl6 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt6a t6 ng1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt6b t6 t8 p6 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt6c p6 nl6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt7a t7 ng1 q7 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt7b q7 t8 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt7c q7 nl7 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt7a t7 ng1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt7b t7 t8 p7 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt7c p7 nl7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt9a t9 qn4 q9 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt9b q9 ne1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt9c q9 nl1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt9a t9 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt9b t9 ne1 p9 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt9c p9 nl1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt10a t10 qn4 q10 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt10b q10 ne1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt10c q10 nl2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt10a t10 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt10b t10 ne1 p10 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt10c p10 nl2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt11a t11 qn4 q11 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt11b q11 ne1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt11c q11 nl3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt11a t11 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt11b t11 ne1 p11 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt11c p11 nl3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt12a t12 qn4 q12 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt12b q12 ne1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt12c q12 qn2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt12a t12 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt12b t12 ne1 p12 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt12c p12 qn2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt13a t13 qn4 q13 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt13b q13 ne1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt13c q13 nl5 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt13a t13 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt13b t13 ne1 p13 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt13c p13 nl5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt14a t14 qn4 q14 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt14b q14 ne1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt14c q14 nl6 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt14a t14 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt14b t14 ne1 p14 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt14c p14 nl6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt15a t15 qn4 q15 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt15b q15 ne1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt15c q15 nl7 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt15a t15 qn4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt15b t15 ne1 p15 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt15c p15 nl7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt17a t17 ng3 q17 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt17b q17 ne2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt17c q17 nl1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt17a t17 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt17b t17 ne2 p17 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt17c p17 nl1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt18a t18 ng3 q18 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt18b q18 ne2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt18c q18 nl2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt18a t18 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt18b t18 ne2 p18 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt18c p18 nl2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt19a t19 ng3 q19 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt19b q19 ne2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt19c q19 nl3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt19a t19 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt19b t19 ne2 p19 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt19c p19 nl3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt20a t20 ng3 q20 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt20b q20 ne2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt20c q20 qn2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt20a t20 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt20b t20 ne2 p20 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt20c p20 qn2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt21a t21 ng3 q21 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt21b q21 ne2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt21c q21 nl5 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt21a t21 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt21b t21 ne2 p21 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt21c p21 nl5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt22a t22 ng3 q22 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt22b q22 ne2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt22c q22 nl6 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt22a t22 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt22b t22 ne2 p22 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt22c p22 nl6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt23a t23 ng3 q23 vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt23b q23 ne2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt23c q23 nl7 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt23a t23 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt23b t23 ne2 p23 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt23c p23 nl7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt250 t25 ng3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt251 t25 nl1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt250 t25s0 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt251 t25 nl1 t25s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt260 t26 ng3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt261 t26 nl2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt260 t26s0 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt261 t26 nl2 t26s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt270 t27 ng3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt271 t27 nl3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt270 t27s0 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt271 t27 nl3 t27s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt280 t28 ng3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt281 t28 qn2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt280 t28s0 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt281 t28 qn2 t28s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt290 t29 ng3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt291 t29 nl5 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt290 t29s0 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt291 t29 nl5 t29s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt300 t30 ng3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt301 t30 nl6 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt300 t30s0 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt301 t30 nl6 t30s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt310 t31 ng3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Nnt311 t31 nl7 vss vss nmos_lvt l=20n nfin=1 $ minimum, static logic
Npt310 t31s0 ng3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static logic
Npt311 t31 nl7 t31s0 vdd pmos_lvt l=20n nfin=1 $ minimum, static logic

* switched loads
Cl1 a m1 {1.25f*cap_scale}
Nsw1 m1 t1 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl2 b m2 {1.25f*cap_scale}
Nsw2 m2 t2 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl3 c m3 {1.25f*cap_scale}
Nsw3 m3 t3 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl4 d m4 {1.25f*cap_scale}
Nsw4 m4 t4 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl5 a m5 {1.25f*cap_scale}
Nsw5 m5 t5 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl6 b m6 {1.25f*cap_scale}
Nsw6 m6 t6 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl7 c m7 {1.25f*cap_scale}
Nsw7 m7 t7 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl8 d m8 {1.25f*cap_scale}
Nsw8 m8 t8 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl9 a m9 {1.25f*cap_scale}
Nsw9 m9 t9 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl10 b m10 {1.25f*cap_scale}
Nsw10 m10 t10 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl11 c m11 {1.25f*cap_scale}
Nsw11 m11 t11 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl12 d m12 {1.25f*cap_scale}
Nsw12 m12 t12 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl13 a m13 {1.25f*cap_scale}
Nsw13 m13 t13 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl14 b m14 {1.25f*cap_scale}
Nsw14 m14 t14 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl15 c m15 {1.25f*cap_scale}
Nsw15 m15 t15 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl16 d m16 {1.25f*cap_scale}
Nsw16 m16 c4 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl17 a m17 {1.25f*cap_scale}
Nsw17 m17 t17 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl18 b m18 {1.25f*cap_scale}
Nsw18 m18 t18 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl19 c m19 {1.25f*cap_scale}
Nsw19 m19 t19 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl20 d m20 {1.25f*cap_scale}
Nsw20 m20 t20 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl21 a m21 {1.25f*cap_scale}
Nsw21 m21 t21 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl22 b m22 {1.25f*cap_scale}
Nsw22 m22 t22 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl23 c m23 {1.25f*cap_scale}
Nsw23 m23 t23 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl24 d m24 {1.25f*cap_scale}
Nsw24 m24 t24 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl25 a m25 {1.25f*cap_scale}
Nsw25 m25 t25 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl26 b m26 {1.25f*cap_scale}
Nsw26 m26 t26 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl27 c m27 {1.25f*cap_scale}
Nsw27 m27 t27 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl28 d m28 {1.25f*cap_scale}
Nsw28 m28 t28 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl29 a m29 {1.25f*cap_scale}
Nsw29 m29 t29 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl30 b m30 {1.25f*cap_scale}
Nsw30 m30 t30 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp
Cl31 c m31 {1.25f*cap_scale}
Nsw31 m31 t31 vss vss nmos_lvt l=20n nfin=1 $ 5.4 kohm, fast against the node ramp

* wire loads
Cw_pbias pbias vss {0.15f*wire_scale*cap_scale}
Cw_spa spa vss {0.15f*wire_scale*cap_scale}
Cw_sna sna vss {0.15f*wire_scale*cap_scale}
Cw_a a vss {0.15f*wire_scale*cap_scale}
Cw_spb spb vss {0.15f*wire_scale*cap_scale}
Cw_snb snb vss {0.15f*wire_scale*cap_scale}
Cw_b b vss {0.15f*wire_scale*cap_scale}
Cw_r1 r1 vss {0.15f*wire_scale*cap_scale}
Cw_spc spc vss {0.15f*wire_scale*cap_scale}
Cw_snc snc vss {0.15f*wire_scale*cap_scale}
Cw_c c vss {0.15f*wire_scale*cap_scale}
Cw_spd spd vss {0.15f*wire_scale*cap_scale}
Cw_snd snd vss {0.15f*wire_scale*cap_scale}
Cw_d d vss {0.15f*wire_scale*cap_scale}
Cw_r2 r2 vss {0.15f*wire_scale*cap_scale}
Cw_qn0 qn0 vss {0.15f*wire_scale*cap_scale}
Cw_c0 c0 vss {0.15f*wire_scale*cap_scale}
Cw_qn1 qn1 vss {0.15f*wire_scale*cap_scale}
Cw_c1 c1 vss {0.15f*wire_scale*cap_scale}
Cw_qn2 qn2 vss {0.15f*wire_scale*cap_scale}
Cw_c2 c2 vss {0.15f*wire_scale*cap_scale}
Cw_qn3 qn3 vss {0.15f*wire_scale*cap_scale}
Cw_c3 c3 vss {0.15f*wire_scale*cap_scale}
Cw_qn4 qn4 vss {0.15f*wire_scale*cap_scale}
Cw_c4 c4 vss {0.15f*wire_scale*cap_scale}
Cw_nl1s0 nl1s0 vss {0.15f*wire_scale*cap_scale}
Cw_nl1s1 nl1s1 vss {0.15f*wire_scale*cap_scale}
Cw_nl1 nl1 vss {0.15f*wire_scale*cap_scale}
Cw_nl2s0 nl2s0 vss {0.15f*wire_scale*cap_scale}
Cw_nl2 nl2 vss {0.15f*wire_scale*cap_scale}
Cw_nl3 nl3 vss {0.15f*wire_scale*cap_scale}
Cw_nl3s nl3s vss {0.15f*wire_scale*cap_scale}
Cw_nl3p nl3p vss {0.15f*wire_scale*cap_scale}
Cw_nl5 nl5 vss {0.15f*wire_scale*cap_scale}
Cw_nl5s nl5s vss {0.15f*wire_scale*cap_scale}
Cw_nl5p nl5p vss {0.15f*wire_scale*cap_scale}
Cw_nl6s0 nl6s0 vss {0.15f*wire_scale*cap_scale}
Cw_nl6 nl6 vss {0.15f*wire_scale*cap_scale}
Cw_nl7s0 nl7s0 vss {0.15f*wire_scale*cap_scale}
Cw_nl7s1 nl7s1 vss {0.15f*wire_scale*cap_scale}
Cw_nl7 nl7 vss {0.15f*wire_scale*cap_scale}
Cw_t8s0 t8s0 vss {0.15f*wire_scale*cap_scale}
Cw_t8 t8 vss {0.15f*wire_scale*cap_scale}
Cw_t24s0 t24s0 vss {0.15f*wire_scale*cap_scale}
Cw_t24 t24 vss {0.15f*wire_scale*cap_scale}
Cw_ng1s0 ng1s0 vss {0.15f*wire_scale*cap_scale}
Cw_ng1 ng1 vss {0.15f*wire_scale*cap_scale}
Cw_ng3s0 ng3s0 vss {0.15f*wire_scale*cap_scale}
Cw_ng3 ng3 vss {0.15f*wire_scale*cap_scale}
Cw_ne1s0 ne1s0 vss {0.15f*wire_scale*cap_scale}
Cw_ne1 ne1 vss {0.15f*wire_scale*cap_scale}
Cw_ne2s0 ne2s0 vss {0.15f*wire_scale*cap_scale}
Cw_ne2 ne2 vss {0.15f*wire_scale*cap_scale}
Cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*wire_scale*cap_scale}
Cw_p1 p1 vss {0.15f*wire_scale*cap_scale}
Cw_t2 t2 vss {0.15f*wire_scale*cap_scale}
Cw_q2 q2 vss {0.15f*wire_scale*cap_scale}
Cw_p2 p2 vss {0.15f*wire_scale*cap_scale}
Cw_t3 t3 vss {0.15f*wire_scale*cap_scale}
Cw_q3 q3 vss {0.15f*wire_scale*cap_scale}
Cw_p3 p3 vss {0.15f*wire_scale*cap_scale}
Cw_t4 t4 vss {0.15f*wire_scale*cap_scale}
Cw_q4 q4 vss {0.15f*wire_scale*cap_scale}
Cw_p4 p4 vss {0.15f*wire_scale*cap_scale}
Cw_t5 t5 vss {0.15f*wire_scale*cap_scale}
Cw_q5 q5 vss {0.15f*wire_scale*cap_scale}
Cw_p5 p5 vss {0.15f*wire_scale*cap_scale}
Cw_t6 t6 vss {0.15f*wire_scale*cap_scale}
Cw_q6 q6 vss {0.15f*wire_scale*cap_scale}
Cw_p6 p6 vss {0.15f*wire_scale*cap_scale}
Cw_t7 t7 vss {0.15f*wire_scale*cap_scale}
Cw_q7 q7 vss {0.15f*wire_scale*cap_scale}
Cw_p7 p7 vss {0.15f*wire_scale*cap_scale}
Cw_t9 t9 vss {0.15f*wire_scale*cap_scale}
Cw_q9 q9 vss {0.15f*wire_scale*cap_scale}
Cw_p9 p9 vss {0.15f*wire_scale*cap_scale}
Cw_t10 t10 vss {0.15f*wire_scale*cap_scale}
Cw_q10 q10 vss {0.15f*wire_scale*cap_scale}
Cw_p10 p10 vss {0.15f*wire_scale*cap_scale}
Cw_t11 t11 vss {0.15f*wire_scale*cap_scale}
Cw_q11 q11 vss {0.15f*wire_scale*cap_scale}
Cw_p11 p11 vss {0.15f*wire_scale*cap_scale}
Cw_t12 t12 vss {0.15f*wire_scale*cap_scale}
Cw_q12 q12 vss {0.15f*wire_scale*cap_scale}
Cw_p12 p12 vss {0.15f*wire_scale*cap_scale}
Cw_t13 t13 vss {0.15f*wire_scale*cap_scale}
Cw_q13 q13 vss {0.15f*wire_scale*cap_scale}
Cw_p13 p13 vss {0.15f*wire_scale*cap_scale}
Cw_t14 t14 vss {0.15f*wire_scale*cap_scale}
Cw_q14 q14 vss {0.15f*wire_scale*cap_scale}
Cw_p14 p14 vss {0.15f*wire_scale*cap_scale}
Cw_t15 t15 vss {0.15f*wire_scale*cap_scale}
Cw_q15 q15 vss {0.15f*wire_scale*cap_scale}
Cw_p15 p15 vss {0.15f*wire_scale*cap_scale}
Cw_t17 t17 vss {0.15f*wire_scale*cap_scale}
Cw_q17 q17 vss {0.15f*wire_scale*cap_scale}
Cw_p17 p17 vss {0.15f*wire_scale*cap_scale}
Cw_t18 t18 vss {0.15f*wire_scale*cap_scale}
Cw_q18 q18 vss {0.15f*wire_scale*cap_scale}
Cw_p18 p18 vss {0.15f*wire_scale*cap_scale}
Cw_t19 t19 vss {0.15f*wire_scale*cap_scale}
Cw_q19 q19 vss {0.15f*wire_scale*cap_scale}
Cw_p19 p19 vss {0.15f*wire_scale*cap_scale}
Cw_t20 t20 vss {0.15f*wire_scale*cap_scale}
Cw_q20 q20 vss {0.15f*wire_scale*cap_scale}
Cw_p20 p20 vss {0.15f*wire_scale*cap_scale}
Cw_t21 t21 vss {0.15f*wire_scale*cap_scale}
Cw_q21 q21 vss {0.15f*wire_scale*cap_scale}
Cw_p21 p21 vss {0.15f*wire_scale*cap_scale}
Cw_t22 t22 vss {0.15f*wire_scale*cap_scale}
Cw_q22 q22 vss {0.15f*wire_scale*cap_scale}
Cw_p22 p22 vss {0.15f*wire_scale*cap_scale}
Cw_t23 t23 vss {0.15f*wire_scale*cap_scale}
Cw_q23 q23 vss {0.15f*wire_scale*cap_scale}
Cw_p23 p23 vss {0.15f*wire_scale*cap_scale}
Cw_t25s0 t25s0 vss {0.15f*wire_scale*cap_scale}
Cw_t25 t25 vss {0.15f*wire_scale*cap_scale}
Cw_t26s0 t26s0 vss {0.15f*wire_scale*cap_scale}
Cw_t26 t26 vss {0.15f*wire_scale*cap_scale}
Cw_t27s0 t27s0 vss {0.15f*wire_scale*cap_scale}
Cw_t27 t27 vss {0.15f*wire_scale*cap_scale}
Cw_t28s0 t28s0 vss {0.15f*wire_scale*cap_scale}
Cw_t28 t28 vss {0.15f*wire_scale*cap_scale}
Cw_t29s0 t29s0 vss {0.15f*wire_scale*cap_scale}
Cw_t29 t29 vss {0.15f*wire_scale*cap_scale}
Cw_t30s0 t30s0 vss {0.15f*wire_scale*cap_scale}
Cw_t30 t30 vss {0.15f*wire_scale*cap_scale}
Cw_t31s0 t31s0 vss {0.15f*wire_scale*cap_scale}
Cw_t31 t31 vss {0.15f*wire_scale*cap_scale}
Cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
Cw_m2 m2 vss {0.15f*wire_scale*cap_scale}
Cw_m3 m3 vss {0.15f*wire_scale*cap_scale}
Cw_m4 m4 vss {0.15f*wire_scale*cap_scale}
Cw_m5 m5 vss {0.15f*wire_scale*cap_scale}
Cw_m6 m6 vss {0.15f*wire_scale*cap_scale}
Cw_m7 m7 vss {0.15f*wire_scale*cap_scale}
Cw_m8 m8 vss {0.15f*wire_scale*cap_scale}
Cw_m9 m9 vss {0.15f*wire_scale*cap_scale}
Cw_m10 m10 vss {0.15f*wire_scale*cap_scale}
Cw_m11 m11 vss {0.15f*wire_scale*cap_scale}
Cw_m12 m12 vss {0.15f*wire_scale*cap_scale}
Cw_m13 m13 vss {0.15f*wire_scale*cap_scale}
Cw_m14 m14 vss {0.15f*wire_scale*cap_scale}
Cw_m15 m15 vss {0.15f*wire_scale*cap_scale}
Cw_m16 m16 vss {0.15f*wire_scale*cap_scale}
Cw_m17 m17 vss {0.15f*wire_scale*cap_scale}
Cw_m18 m18 vss {0.15f*wire_scale*cap_scale}
Cw_m19 m19 vss {0.15f*wire_scale*cap_scale}
Cw_m20 m20 vss {0.15f*wire_scale*cap_scale}
Cw_m21 m21 vss {0.15f*wire_scale*cap_scale}
Cw_m22 m22 vss {0.15f*wire_scale*cap_scale}
Cw_m23 m23 vss {0.15f*wire_scale*cap_scale}
Cw_m24 m24 vss {0.15f*wire_scale*cap_scale}
Cw_m25 m25 vss {0.15f*wire_scale*cap_scale}
Cw_m26 m26 vss {0.15f*wire_scale*cap_scale}
Cw_m27 m27 vss {0.15f*wire_scale*cap_scale}
Cw_m28 m28 vss {0.15f*wire_scale*cap_scale}
Cw_m29 m29 vss {0.15f*wire_scale*cap_scale}
Cw_m30 m30 vss {0.15f*wire_scale*cap_scale}
Cw_m31 m31 vss {0.15f*wire_scale*cap_scale}
.ends rx_delay_line
