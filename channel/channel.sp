* package trace, three coupled lines as a 32-section RLGC ladder
.include line_constants.inc

* One section of the ladder. The channel is part of the package, not the die, so its
* elements take no res_scale or cap_scale and it carries no wire loads.
.subckt channel_section a1 a2 a3 b1 b2 b3 vss
.param dx={ch_length/ch_sections}

* line 1 series
Rdc1 a1 m1 {ch_rdc*dx}
L1 m1 n1 {ch_l*dx}
Rskin1_1 n1 p1 {ch_rs1*dx}
Lskin1_1 n1 p1 {ch_ls1*dx}
Rskin2_1 p1 b1 {ch_rs2*dx}
Lskin2_1 p1 b1 {ch_ls2*dx}
* line 1 shunt
C1 b1 vss {ch_c*dx}
Rdiel1_1 b1 d1 {ch_rd1/dx}
Cdiel1_1 d1 vss {ch_cd1*dx}
Rdiel2_1 b1 e1 {ch_rd2/dx}
Cdiel2_1 e1 vss {ch_cd2*dx}

* line 2 series
Rdc2 a2 m2 {ch_rdc*dx}
L2 m2 n2 {ch_l*dx}
Rskin1_2 n2 p2 {ch_rs1*dx}
Lskin1_2 n2 p2 {ch_ls1*dx}
Rskin2_2 p2 b2 {ch_rs2*dx}
Lskin2_2 p2 b2 {ch_ls2*dx}
* line 2 shunt
C2 b2 vss {ch_c*dx}
Rdiel1_2 b2 d2 {ch_rd1/dx}
Cdiel1_2 d2 vss {ch_cd1*dx}
Rdiel2_2 b2 e2 {ch_rd2/dx}
Cdiel2_2 e2 vss {ch_cd2*dx}

* line 3 series
Rdc3 a3 m3 {ch_rdc*dx}
L3 m3 n3 {ch_l*dx}
Rskin1_3 n3 p3 {ch_rs1*dx}
Lskin1_3 n3 p3 {ch_ls1*dx}
Rskin2_3 p3 b3 {ch_rs2*dx}
Lskin2_3 p3 b3 {ch_ls2*dx}
* line 3 shunt
C3 b3 vss {ch_c*dx}
Rdiel1_3 b3 d3 {ch_rd1/dx}
Cdiel1_3 d3 vss {ch_cd1*dx}
Rdiel2_3 b3 e3 {ch_rd2/dx}
Cdiel2_3 e3 vss {ch_cd2*dx}

* coupling
K12 L1 L2 {ch_lm_adjacent/ch_l}
K23 L2 L3 {ch_lm_adjacent/ch_l}
K13 L1 L3 {ch_lm_outer/ch_l}
Cm12 b1 b2 {ch_cm_adjacent*dx}
Cm23 b2 b3 {ch_cm_adjacent*dx}
Cm13 b1 b3 {ch_cm_outer*dx}
.ends channel_section

* Line 2 is the victim. The section count must match ch_sections in the table.
.subckt channel near1 near2 near3 far1 far2 far3 vss
X1 near1 near2 near3 s1_1 s1_2 s1_3 vss channel_section
X2 s1_1 s1_2 s1_3 s2_1 s2_2 s2_3 vss channel_section
X3 s2_1 s2_2 s2_3 s3_1 s3_2 s3_3 vss channel_section
X4 s3_1 s3_2 s3_3 s4_1 s4_2 s4_3 vss channel_section
X5 s4_1 s4_2 s4_3 s5_1 s5_2 s5_3 vss channel_section
X6 s5_1 s5_2 s5_3 s6_1 s6_2 s6_3 vss channel_section
X7 s6_1 s6_2 s6_3 s7_1 s7_2 s7_3 vss channel_section
X8 s7_1 s7_2 s7_3 s8_1 s8_2 s8_3 vss channel_section
X9 s8_1 s8_2 s8_3 s9_1 s9_2 s9_3 vss channel_section
X10 s9_1 s9_2 s9_3 s10_1 s10_2 s10_3 vss channel_section
X11 s10_1 s10_2 s10_3 s11_1 s11_2 s11_3 vss channel_section
X12 s11_1 s11_2 s11_3 s12_1 s12_2 s12_3 vss channel_section
X13 s12_1 s12_2 s12_3 s13_1 s13_2 s13_3 vss channel_section
X14 s13_1 s13_2 s13_3 s14_1 s14_2 s14_3 vss channel_section
X15 s14_1 s14_2 s14_3 s15_1 s15_2 s15_3 vss channel_section
X16 s15_1 s15_2 s15_3 s16_1 s16_2 s16_3 vss channel_section
X17 s16_1 s16_2 s16_3 s17_1 s17_2 s17_3 vss channel_section
X18 s17_1 s17_2 s17_3 s18_1 s18_2 s18_3 vss channel_section
X19 s18_1 s18_2 s18_3 s19_1 s19_2 s19_3 vss channel_section
X20 s19_1 s19_2 s19_3 s20_1 s20_2 s20_3 vss channel_section
X21 s20_1 s20_2 s20_3 s21_1 s21_2 s21_3 vss channel_section
X22 s21_1 s21_2 s21_3 s22_1 s22_2 s22_3 vss channel_section
X23 s22_1 s22_2 s22_3 s23_1 s23_2 s23_3 vss channel_section
X24 s23_1 s23_2 s23_3 s24_1 s24_2 s24_3 vss channel_section
X25 s24_1 s24_2 s24_3 s25_1 s25_2 s25_3 vss channel_section
X26 s25_1 s25_2 s25_3 s26_1 s26_2 s26_3 vss channel_section
X27 s26_1 s26_2 s26_3 s27_1 s27_2 s27_3 vss channel_section
X28 s27_1 s27_2 s27_3 s28_1 s28_2 s28_3 vss channel_section
X29 s28_1 s28_2 s28_3 s29_1 s29_2 s29_3 vss channel_section
X30 s29_1 s29_2 s29_3 s30_1 s30_2 s30_3 vss channel_section
X31 s30_1 s30_2 s30_3 s31_1 s31_2 s31_3 vss channel_section
X32 s31_1 s31_2 s31_3 far1 far2 far3 vss channel_section
.ends channel
