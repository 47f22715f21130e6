* rx_delay_line: current-starved stages with thermometer-switched loads
.subckt rx_delay_line ck_in code0 code1 code2 code3 code4 bias ck_out vdd vss

* PMOS starving bias
Nnref pbias bias vss vss nmos_lvt l=20n nfin=2 $ 20 uA reference from bias
Npdio pbias pbias vdd vdd pmos_lvt l=20n nfin=2 $ diode for the PMOS starving gates
Cbn bias vss {50f*cap_scale}
Cbp pbias vdd {50f*cap_scale}

* starved stage a
Npsa spa pbias vdd vdd pmos_lvt l=20n nfin=12
Npwa a ck_in spa vdd pmos_lvt l=20n nfin=10
Nnwa a ck_in sna vss nmos_lvt l=20n nfin=8
Nnsa sna bias vss vss nmos_lvt l=20n nfin=12

* starved stage b
Npsb spb pbias vdd vdd pmos_lvt l=20n nfin=12
Npwb b a spb vdd pmos_lvt l=20n nfin=10
Nnwb b a snb vss nmos_lvt l=20n nfin=8
Nnsb snb bias vss vss nmos_lvt l=20n nfin=12
Npr1 r1 b vdd vdd pmos_lvt l=20n nfin=2
Nnr1 r1 b vss vss nmos_lvt l=20n nfin=2

* starved stage c
Npsc spc pbias vdd vdd pmos_lvt l=20n nfin=12
Npwc c r1 spc vdd pmos_lvt l=20n nfin=10
Nnwc c r1 snc vss nmos_lvt l=20n nfin=8
Nnsc snc bias vss vss nmos_lvt l=20n nfin=12

* starved stage d
Npsd spd pbias vdd vdd pmos_lvt l=20n nfin=12
Npwd d c spd vdd pmos_lvt l=20n nfin=10
Nnwd d c snd vss nmos_lvt l=20n nfin=8
Nnsd snd bias vss vss nmos_lvt l=20n nfin=12
Npr2 r2 d vdd vdd pmos_lvt l=20n nfin=2
Nnr2 r2 d vss vss nmos_lvt l=20n nfin=2

* starved stage e
Npse spe pbias vdd vdd pmos_lvt l=20n nfin=12
Npwe e r2 spe vdd pmos_lvt l=20n nfin=10
Nnwe e r2 sne vss nmos_lvt l=20n nfin=8
Nnse sne bias vss vss nmos_lvt l=20n nfin=12

* starved stage f
Npsf spf pbias vdd vdd pmos_lvt l=20n nfin=12
Npwf f e spf vdd pmos_lvt l=20n nfin=10
Nnwf f e snf vss nmos_lvt l=20n nfin=8
Nnsf snf bias vss vss nmos_lvt l=20n nfin=12
Npr3 r3 f vdd vdd pmos_lvt l=20n nfin=2
Nnr3 r3 f vss vss nmos_lvt l=20n nfin=2

* output driver
Npo ck_out r3 vdd vdd pmos_lvt l=20n nfin=4
Nno ck_out r3 vss vss nmos_lvt l=20n nfin=4

* switched loads
Cl1 a m1 {1.0f*cap_scale}
Nsw1 m1 t1 vss vss nmos_lvt l=20n nfin=1
Cl2 b m2 {1.0f*cap_scale}
Nsw2 m2 t2 vss vss nmos_lvt l=20n nfin=1
Cl3 c m3 {1.0f*cap_scale}
Nsw3 m3 t3 vss vss nmos_lvt l=20n nfin=1
Cl4 d m4 {1.0f*cap_scale}
Nsw4 m4 t4 vss vss nmos_lvt l=20n nfin=1
Cl5 e m5 {1.0f*cap_scale}
Nsw5 m5 t5 vss vss nmos_lvt l=20n nfin=1
Cl6 f m6 {1.0f*cap_scale}
Nsw6 m6 t6 vss vss nmos_lvt l=20n nfin=1
Cl7 a m7 {1.0f*cap_scale}
Nsw7 m7 t7 vss vss nmos_lvt l=20n nfin=1
Cl8 b m8 {1.0f*cap_scale}
Nsw8 m8 t8 vss vss nmos_lvt l=20n nfin=1
Cl9 c m9 {1.0f*cap_scale}
Nsw9 m9 t9 vss vss nmos_lvt l=20n nfin=1
Cl10 d m10 {1.0f*cap_scale}
Nsw10 m10 t10 vss vss nmos_lvt l=20n nfin=1
Cl11 e m11 {1.0f*cap_scale}
Nsw11 m11 t11 vss vss nmos_lvt l=20n nfin=1
Cl12 f m12 {1.0f*cap_scale}
Nsw12 m12 t12 vss vss nmos_lvt l=20n nfin=1
Cl13 a m13 {1.0f*cap_scale}
Nsw13 m13 t13 vss vss nmos_lvt l=20n nfin=1
Cl14 b m14 {1.0f*cap_scale}
Nsw14 m14 t14 vss vss nmos_lvt l=20n nfin=1
Cl15 c m15 {1.0f*cap_scale}
Nsw15 m15 t15 vss vss nmos_lvt l=20n nfin=1
Cl16 d m16 {1.0f*cap_scale}
Nsw16 m16 c4 vss vss nmos_lvt l=20n nfin=1
Cl17 e m17 {1.0f*cap_scale}
Nsw17 m17 t17 vss vss nmos_lvt l=20n nfin=1
Cl18 f m18 {1.0f*cap_scale}
Nsw18 m18 t18 vss vss nmos_lvt l=20n nfin=1
Cl19 a m19 {1.0f*cap_scale}
Nsw19 m19 t19 vss vss nmos_lvt l=20n nfin=1
Cl20 b m20 {1.0f*cap_scale}
Nsw20 m20 t20 vss vss nmos_lvt l=20n nfin=1
Cl21 c m21 {1.0f*cap_scale}
Nsw21 m21 t21 vss vss nmos_lvt l=20n nfin=1
Cl22 d m22 {1.0f*cap_scale}
Nsw22 m22 t22 vss vss nmos_lvt l=20n nfin=1
Cl23 e m23 {1.0f*cap_scale}
Nsw23 m23 t23 vss vss nmos_lvt l=20n nfin=1
Cl24 f m24 {1.0f*cap_scale}
Nsw24 m24 t24 vss vss nmos_lvt l=20n nfin=1
Cl25 a m25 {1.0f*cap_scale}
Nsw25 m25 t25 vss vss nmos_lvt l=20n nfin=1
Cl26 b m26 {1.0f*cap_scale}
Nsw26 m26 t26 vss vss nmos_lvt l=20n nfin=1
Cl27 c m27 {1.0f*cap_scale}
Nsw27 m27 t27 vss vss nmos_lvt l=20n nfin=1
Cl28 d m28 {1.0f*cap_scale}
Nsw28 m28 t28 vss vss nmos_lvt l=20n nfin=1
Cl29 e m29 {1.0f*cap_scale}
Nsw29 m29 t29 vss vss nmos_lvt l=20n nfin=1
Cl30 f m30 {1.0f*cap_scale}
Nsw30 m30 t30 vss vss nmos_lvt l=20n nfin=1
Cl31 a m31 {1.0f*cap_scale}
Nsw31 m31 t31 vss vss nmos_lvt l=20n nfin=1

* code register on the line's own output
Xreg0 vss vdd ck_out code0 qn0 DFFHQNx1_ASAP7_75t_L
Xinv0 vss vdd qn0 c0 INVx1_ASAP7_75t_L
Xreg1 vss vdd ck_out code1 qn1 DFFHQNx1_ASAP7_75t_L
Xinv1 vss vdd qn1 c1 INVx1_ASAP7_75t_L
Xreg2 vss vdd ck_out code2 qn2 DFFHQNx1_ASAP7_75t_L
Xinv2 vss vdd qn2 c2 INVx1_ASAP7_75t_L
Xreg3 vss vdd ck_out code3 qn3 DFFHQNx1_ASAP7_75t_L
Xinv3 vss vdd qn3 c3 INVx1_ASAP7_75t_L
Xreg4 vss vdd ck_out code4 qn4 DFFHQNx1_ASAP7_75t_L
Xinv4 vss vdd qn4 c4 INVx1_ASAP7_75t_L

* low three bits to thermometer
Xl1 vss vdd c0 c1 c2 l1 OR3x1_ASAP7_75t_L
Xl2 vss vdd c1 c2 l2 OR2x2_ASAP7_75t_L
Xl3 vss vdd c1 c0 c2 l3 AO21x1_ASAP7_75t_L
Xl5 c1 vss vdd c0 c2 l5 OA21x2_ASAP7_75t_L
Xl6 vss vdd c2 c1 l6 AND2x2_ASAP7_75t_L
Xl7 vss vdd c0 c1 c2 l7 AND3x1_ASAP7_75t_L

* high two bits
Xg1 vss vdd c3 c4 t8 OR2x2_ASAP7_75t_L
Xg3 vss vdd c3 c4 t24 AND2x2_ASAP7_75t_L
Xe0 vss vdd c3 c4 e0 NOR2x1_ASAP7_75t_L
Xe1 vss vdd qn4 c3 e1 AND2x2_ASAP7_75t_L
Xe2 vss vdd qn3 c4 e2 AND2x2_ASAP7_75t_L

* thermometer outputs
Xt1 vss vdd e0 l1 t8 t1 AO21x1_ASAP7_75t_L
Xt2 vss vdd e0 l2 t8 t2 AO21x1_ASAP7_75t_L
Xt3 vss vdd e0 l3 t8 t3 AO21x1_ASAP7_75t_L
Xt4 vss vdd e0 c2 t8 t4 AO21x1_ASAP7_75t_L
Xt5 vss vdd e0 l5 t8 t5 AO21x1_ASAP7_75t_L
Xt6 vss vdd e0 l6 t8 t6 AO21x1_ASAP7_75t_L
Xt7 vss vdd e0 l7 t8 t7 AO21x1_ASAP7_75t_L
Xt9 vss vdd e1 l1 c4 t9 AO21x1_ASAP7_75t_L
Xt10 vss vdd e1 l2 c4 t10 AO21x1_ASAP7_75t_L
Xt11 vss vdd e1 l3 c4 t11 AO21x1_ASAP7_75t_L
Xt12 vss vdd e1 c2 c4 t12 AO21x1_ASAP7_75t_L
Xt13 vss vdd e1 l5 c4 t13 AO21x1_ASAP7_75t_L
Xt14 vss vdd e1 l6 c4 t14 AO21x1_ASAP7_75t_L
Xt15 vss vdd e1 l7 c4 t15 AO21x1_ASAP7_75t_L
Xt17 vss vdd e2 l1 t24 t17 AO21x1_ASAP7_75t_L
Xt18 vss vdd e2 l2 t24 t18 AO21x1_ASAP7_75t_L
Xt19 vss vdd e2 l3 t24 t19 AO21x1_ASAP7_75t_L
Xt20 vss vdd e2 c2 t24 t20 AO21x1_ASAP7_75t_L
Xt21 vss vdd e2 l5 t24 t21 AO21x1_ASAP7_75t_L
Xt22 vss vdd e2 l6 t24 t22 AO21x1_ASAP7_75t_L
Xt23 vss vdd e2 l7 t24 t23 AO21x1_ASAP7_75t_L
Xt25 vss vdd l1 t24 t25 AND2x2_ASAP7_75t_L
Xt26 vss vdd l2 t24 t26 AND2x2_ASAP7_75t_L
Xt27 vss vdd l3 t24 t27 AND2x2_ASAP7_75t_L
Xt28 vss vdd c2 t24 t28 AND2x2_ASAP7_75t_L
Xt29 vss vdd l5 t24 t29 AND2x2_ASAP7_75t_L
Xt30 vss vdd l6 t24 t30 AND2x2_ASAP7_75t_L
Xt31 vss vdd l7 t24 t31 AND2x2_ASAP7_75t_L

* wire loads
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
Cw_spe spe vss {0.15f*wire_scale*cap_scale}
Cw_sne sne vss {0.15f*wire_scale*cap_scale}
Cw_e e vss {0.15f*wire_scale*cap_scale}
Cw_spf spf vss {0.15f*wire_scale*cap_scale}
Cw_snf snf vss {0.15f*wire_scale*cap_scale}
Cw_f f vss {0.15f*wire_scale*cap_scale}
Cw_r3 r3 vss {0.15f*wire_scale*cap_scale}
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
Cw_l1 l1 vss {0.15f*wire_scale*cap_scale}
Cw_l2 l2 vss {0.15f*wire_scale*cap_scale}
Cw_l3 l3 vss {0.15f*wire_scale*cap_scale}
Cw_l5 l5 vss {0.15f*wire_scale*cap_scale}
Cw_l6 l6 vss {0.15f*wire_scale*cap_scale}
Cw_l7 l7 vss {0.15f*wire_scale*cap_scale}
Cw_t8 t8 vss {0.15f*wire_scale*cap_scale}
Cw_t24 t24 vss {0.15f*wire_scale*cap_scale}
Cw_e0 e0 vss {0.15f*wire_scale*cap_scale}
Cw_e1 e1 vss {0.15f*wire_scale*cap_scale}
Cw_e2 e2 vss {0.15f*wire_scale*cap_scale}
Cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
Cw_t2 t2 vss {0.15f*wire_scale*cap_scale}
Cw_t3 t3 vss {0.15f*wire_scale*cap_scale}
Cw_t4 t4 vss {0.15f*wire_scale*cap_scale}
Cw_t5 t5 vss {0.15f*wire_scale*cap_scale}
Cw_t6 t6 vss {0.15f*wire_scale*cap_scale}
Cw_t7 t7 vss {0.15f*wire_scale*cap_scale}
Cw_t9 t9 vss {0.15f*wire_scale*cap_scale}
Cw_t10 t10 vss {0.15f*wire_scale*cap_scale}
Cw_t11 t11 vss {0.15f*wire_scale*cap_scale}
Cw_t12 t12 vss {0.15f*wire_scale*cap_scale}
Cw_t13 t13 vss {0.15f*wire_scale*cap_scale}
Cw_t14 t14 vss {0.15f*wire_scale*cap_scale}
Cw_t15 t15 vss {0.15f*wire_scale*cap_scale}
Cw_t17 t17 vss {0.15f*wire_scale*cap_scale}
Cw_t18 t18 vss {0.15f*wire_scale*cap_scale}
Cw_t19 t19 vss {0.15f*wire_scale*cap_scale}
Cw_t20 t20 vss {0.15f*wire_scale*cap_scale}
Cw_t21 t21 vss {0.15f*wire_scale*cap_scale}
Cw_t22 t22 vss {0.15f*wire_scale*cap_scale}
Cw_t23 t23 vss {0.15f*wire_scale*cap_scale}
Cw_t25 t25 vss {0.15f*wire_scale*cap_scale}
Cw_t26 t26 vss {0.15f*wire_scale*cap_scale}
Cw_t27 t27 vss {0.15f*wire_scale*cap_scale}
Cw_t28 t28 vss {0.15f*wire_scale*cap_scale}
Cw_t29 t29 vss {0.15f*wire_scale*cap_scale}
Cw_t30 t30 vss {0.15f*wire_scale*cap_scale}
Cw_t31 t31 vss {0.15f*wire_scale*cap_scale}
Cw_pbias pbias vss {0.15f*wire_scale*cap_scale}
.ends rx_delay_line
