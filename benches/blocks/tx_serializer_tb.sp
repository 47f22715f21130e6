tx serializer, divider chain, ck2 retime, kit word stage, tx_mux4 and tx_mux2 on PRBS7
* cells: analog/clock_divider.sp analog/tx_clock_retime.sp analog/tx_mux4.sp analog/tx_mux2.sp benches/kit_word_stage.sp
* kit schematic: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L INVx4_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L AOI22xp5_ASAP7_75t_L
* written by benches/blocks/tx_serializer_tb.py

.include $ROOT/analog/floorplan_loads.sp
Vdd vdd 0 {vdd}

* ck8 I and Q through kit inverter chains
Vck8 ck8_source 0 SIN({vdd/2} {vdd/2} 8e+09 0 0 345.6)
Vck8b ck8b_source 0 SIN({vdd/2} {-vdd/2} 8e+09 0 0 345.6)
Vckq ckq_source 0 SIN({vdd/2} {vdd/2} 8e+09 0 0 255.6)
Vckqb ckqb_source 0 SIN({vdd/2} {-vdd/2} 8e+09 0 0 255.6)
Xck8a 0 vdd ck8_source ck8_mid INVx2_ASAP7_75t_L
Xck8b 0 vdd ck8_mid ck8 INVx4_ASAP7_75t_L
Xck8ba 0 vdd ck8b_source ck8b_mid INVx2_ASAP7_75t_L
Xck8bb 0 vdd ck8b_mid ck8b INVx4_ASAP7_75t_L
Xckqa 0 vdd ckq_source ckq_mid INVx2_ASAP7_75t_L
Xckqb 0 vdd ckq_mid ckq INVx4_ASAP7_75t_L
Xckqba 0 vdd ckqb_source ckqb_mid INVx2_ASAP7_75t_L
Xckqbb 0 vdd ckqb_mid ckqb INVx4_ASAP7_75t_L

* divider reset
Brst_source rst_source 0 V={vdd}*pwl(time, 0, 1, 9.5e-10, 1, 9.6e-10, 0, 1, 0)
Xrsta 0 vdd rst_source rst_mid INVx1_ASAP7_75t_L
Xrstb 0 vdd rst_mid rst INVx2_ASAP7_75t_L

* divider chain and the word stage's ck2
Xdiv4 ck8 ck8b rst ck4 ck4b vdd 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider
Xretime ck2 ck2b ck8 ck8b ckq ckqb ck2w ck2wb vdd 0 tx_clock_retime
Cck1 ck1 0 {2f*cap_scale}
Cck1b ck1b 0 {2f*cap_scale}

* word stage inputs
Bw0 w0_source 0 V={vdd}*pwl(time, 0, 0, 1.635e-09, 0, 1.655e-09, 1, 2.135e-09, 1, 2.155e-09, 1, 2.635e-09, 1, 2.655e-09, 1, 3.135e-09, 1, 3.155e-09, 0, 3.635e-09, 0, 3.655e-09, 1, 4.135e-09, 1, 4.155e-09, 0, 4.635e-09, 0, 4.655e-09, 0, 5.135e-09, 0, 5.155e-09, 1, 5.635e-09, 1, 5.655e-09, 1, 1, 1)
Xw0 0 vdd w0_source w0 INVx2_ASAP7_75t_L
Bw1 w1_source 0 V={vdd}*pwl(time, 0, 0, 1.635e-09, 0, 1.655e-09, 1, 2.135e-09, 1, 2.155e-09, 1, 2.635e-09, 1, 2.655e-09, 0, 3.135e-09, 0, 3.155e-09, 0, 3.635e-09, 0, 3.655e-09, 0, 4.135e-09, 0, 4.155e-09, 0, 4.635e-09, 0, 4.655e-09, 0, 5.135e-09, 0, 5.155e-09, 1, 5.635e-09, 1, 5.655e-09, 0, 1, 0)
Xw1 0 vdd w1_source w1 INVx2_ASAP7_75t_L
Bw2 w2_source 0 V={vdd}*pwl(time, 0, 0, 1.635e-09, 0, 1.655e-09, 1, 2.135e-09, 1, 2.155e-09, 1, 2.635e-09, 1, 2.655e-09, 1, 3.135e-09, 1, 3.155e-09, 0, 3.635e-09, 0, 3.655e-09, 1, 4.135e-09, 1, 4.155e-09, 1, 4.635e-09, 1, 4.655e-09, 0, 5.135e-09, 0, 5.155e-09, 1, 5.635e-09, 1, 5.655e-09, 1, 1, 1)
Xw2 0 vdd w2_source w2 INVx2_ASAP7_75t_L
Bw3 w3_source 0 V={vdd}*pwl(time, 0, 0, 1.635e-09, 0, 1.655e-09, 1, 2.135e-09, 1, 2.155e-09, 0, 2.635e-09, 0, 2.655e-09, 0, 3.135e-09, 0, 3.155e-09, 1, 3.635e-09, 1, 3.655e-09, 0, 4.135e-09, 0, 4.155e-09, 0, 4.635e-09, 0, 4.655e-09, 0, 5.135e-09, 0, 5.155e-09, 0, 5.635e-09, 0, 5.655e-09, 1, 1, 1)
Xw3 0 vdd w3_source w3 INVx2_ASAP7_75t_L
Bw4 w4_source 0 V={vdd}*pwl(time, 0, 0, 1.885e-09, 0, 1.905e-09, 1, 2.385e-09, 1, 2.405e-09, 0, 2.885e-09, 0, 2.905e-09, 1, 3.385e-09, 1, 3.405e-09, 1, 3.885e-09, 1, 3.905e-09, 0, 4.385e-09, 0, 4.405e-09, 1, 4.885e-09, 1, 4.905e-09, 0, 5.385e-09, 0, 5.405e-09, 0, 5.885e-09, 0, 5.905e-09, 0, 1, 0)
Xw4 0 vdd w4_source w4 INVx2_ASAP7_75t_L
Bw5 w5_source 0 V={vdd}*pwl(time, 0, 0, 1.885e-09, 0, 1.905e-09, 0, 2.385e-09, 0, 2.405e-09, 1, 2.885e-09, 1, 2.905e-09, 1, 3.385e-09, 1, 3.405e-09, 0, 3.885e-09, 0, 3.905e-09, 1, 4.385e-09, 1, 4.405e-09, 0, 4.885e-09, 0, 4.905e-09, 1, 5.385e-09, 1, 5.405e-09, 0, 5.885e-09, 0, 5.905e-09, 1, 1, 1)
Xw5 0 vdd w5_source w5 INVx2_ASAP7_75t_L
Bw6 w6_source 0 V={vdd}*pwl(time, 0, 0, 1.885e-09, 0, 1.905e-09, 1, 2.385e-09, 1, 2.405e-09, 1, 2.885e-09, 1, 2.905e-09, 1, 3.385e-09, 1, 3.405e-09, 1, 3.885e-09, 1, 3.905e-09, 1, 4.385e-09, 1, 4.405e-09, 1, 4.885e-09, 1, 4.905e-09, 0, 5.385e-09, 0, 5.405e-09, 1, 5.885e-09, 1, 5.905e-09, 1, 1, 1)
Xw6 0 vdd w6_source w6 INVx2_ASAP7_75t_L
Bw7 w7_source 0 V={vdd}*pwl(time, 0, 1, 1.885e-09, 1, 1.905e-09, 1, 2.385e-09, 1, 2.405e-09, 1, 2.885e-09, 1, 2.905e-09, 0, 3.385e-09, 0, 3.405e-09, 1, 3.885e-09, 1, 3.905e-09, 0, 4.385e-09, 0, 4.405e-09, 1, 4.885e-09, 1, 4.905e-09, 1, 5.385e-09, 1, 5.405e-09, 1, 5.885e-09, 1, 5.905e-09, 0, 1, 0)
Xw7 0 vdd w7_source w7 INVx2_ASAP7_75t_L

* word stage behind the lane's ck2 chain
Xword_pair1 ck2w ck2_word1 vdd 0 word_clock_pair
Cw_ck2_word1 ck2_word1 0 {0.15f*wire_scale*cap_scale}
Xword_pair2 ck2_word1 ck2_word2 vdd 0 word_clock_pair
Cw_ck2_word2 ck2_word2 0 {0.15f*wire_scale*cap_scale}
Xword_pair3 ck2_word2 ck2_word3 vdd 0 word_clock_pair
Cw_ck2_word3 ck2_word3 0 {0.15f*wire_scale*cap_scale}
Xword_pair4 ck2_word3 ck2_word4 vdd 0 word_clock_pair
Cw_ck2_word4 ck2_word4 0 {0.15f*wire_scale*cap_scale}
Xword_pair5 ck2_word4 ck2_word5 vdd 0 word_clock_pair
Cw_ck2_word5 ck2_word5 0 {0.15f*wire_scale*cap_scale}
Xword_pair6 ck2_word5 ck2_word6 vdd 0 word_clock_pair
Cw_ck2_word6 ck2_word6 0 {0.15f*wire_scale*cap_scale}
Xword_pair7 ck2_word6 ck2_word7 vdd 0 word_clock_pair
Cw_ck2_word7 ck2_word7 0 {0.15f*wire_scale*cap_scale}
Xword_pair8 ck2_word7 ck2_word8 vdd 0 word_clock_pair
Cw_ck2_word8 ck2_word8 0 {0.15f*wire_scale*cap_scale}
Xword_pair9 ck2_word8 ck2_word9 vdd 0 word_clock_pair
Cw_ck2_word9 ck2_word9 0 {0.15f*wire_scale*cap_scale}
Xword_pair10 ck2_word9 ck2_word10 vdd 0 word_clock_pair
Cw_ck2_word10 ck2_word10 0 {0.15f*wire_scale*cap_scale}
Xword_pair11 ck2_word10 ck2_word11 vdd 0 word_clock_pair
Cw_ck2_word11 ck2_word11 0 {0.15f*wire_scale*cap_scale}
Xword_pair12 ck2_word11 ck2_word12 vdd 0 word_clock_pair
Cw_ck2_word12 ck2_word12 0 {0.15f*wire_scale*cap_scale}
Xword_pair13 ck2_word12 ck2_word13 vdd 0 word_clock_pair
Cw_ck2_word13 ck2_word13 0 {0.15f*wire_scale*cap_scale}
Xword_pair14 ck2_word13 ck2_word14 vdd 0 word_clock_pair
Cw_ck2_word14 ck2_word14 0 {0.15f*wire_scale*cap_scale}
Xword_ck2b 0 vdd ck2_word14 ck2b_word INVx2_ASAP7_75t_L
Cw_ck2b_word ck2b_word 0 {0.15f*wire_scale*cap_scale}
Xword w0 w1 w2 w3 w4 w5 w6 w7 ck2_word14 ck2b_word d0 d1 d2 d3 vdd 0 kit_word_stage

* serializer with the slice's long-net loads
Xmux4 d0 d1 d2 d3 ck4 ck4b q0 q1 vdd 0 tx_mux4
Xmux2 q0 q1 ck8 ck8b q vdd 0 tx_mux2
Xload 0 vdd q q_load INVx3_ASAP7_75t_L
Cw_d0 d0 0 {tx_wire_word_stage*wire_scale*cap_scale}
Cw_d1 d1 0 {tx_wire_word_stage*wire_scale*cap_scale}
Cw_d2 d2 0 {tx_wire_word_stage*wire_scale*cap_scale}
Cw_d3 d3 0 {tx_wire_word_stage*wire_scale*cap_scale}
Cw_ck4 ck4 0 {tx_wire_clock_tree*wire_scale*cap_scale}
Cw_ck4b ck4b 0 {tx_wire_clock_tree*wire_scale*cap_scale}
Cw_q0 q0 0 {0.15f*wire_scale*cap_scale}
Cw_q1 q1 0 {0.15f*wire_scale*cap_scale}
Cw_q q 0 {0.15f*wire_scale*cap_scale}

* dummy clock mux on ck8 Q
Xclock vdd 0 ckq ckqb clock_q vdd 0 tx_mux2
Xclock_load 0 vdd clock_q clock_load INVx3_ASAP7_75t_L

* The run starts from these levels with no operating point, so the clock chains and reset
* begin settled and a forced start's latches hold their levels.
.ic v(vdd)={vdd} v(ck8_mid)={1*vdd} v(ck8)={0*vdd} v(ck8b_mid)={0*vdd} v(ck8b)={1*vdd} v(ckq_mid)={1*vdd} v(ckq)={0*vdd} v(ckqb_mid)={0*vdd} v(ckqb)={1*vdd} v(rst_mid)={0*vdd} v(rst)={1*vdd}

.control
save v(q) v(ck8) v(ck8b) v(ckq) v(ckqb) v(ck4) v(ck2) v(ck2w) v(ck1) v(rst) v(d0) v(d1) v(d2) v(d3) v(q0) v(q1) v(clock_q)
tran 1p 7152.0p 0 1p uic
write tx_serializer_tb.raw v(q) v(ck8) v(ck8b) v(ckq) v(ckqb) v(ck4) v(ck2) v(ck2w) v(ck1) v(rst) v(d0) v(d1) v(d2) v(d3) v(q0) v(q1) v(clock_q)
.endc
.end
