tx serializer, divider chain, kit word stage, tx_mux4 and tx_mux2 on PRBS7
* cells: analog/clock_divider.sp analog/tx_mux4.sp analog/tx_mux2.sp benches/kit_word_stage.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L INVx4_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L AOI22xp5_ASAP7_75t_L
* written by benches/blocks/tx_serializer_tb.py
Vdd vdd 0 {vdd}

* ck8 I and Q through kit inverter chains
Vck8 ck8_source 0 PULSE(0 {vdd} 0p 10p 10p 52.5p 125p)
Vck8b ck8b_source 0 PULSE({vdd} 0 0p 10p 10p 52.5p 125p)
Vckq ckq_source 0 PULSE(0 {vdd} 31.25p 10p 10p 52.5p 125p)
Vckqb ckqb_source 0 PULSE({vdd} 0 31.25p 10p 10p 52.5p 125p)
Xck8a 0 vdd ck8_source ck8_mid INVx2_ASAP7_75t_L
Xck8b 0 vdd ck8_mid ck8 INVx4_ASAP7_75t_L
Xck8ba 0 vdd ck8b_source ck8b_mid INVx2_ASAP7_75t_L
Xck8bb 0 vdd ck8b_mid ck8b INVx4_ASAP7_75t_L
Xckqa 0 vdd ckq_source ckq_mid INVx2_ASAP7_75t_L
Xckqb 0 vdd ckq_mid ckq INVx4_ASAP7_75t_L
Xckqba 0 vdd ckqb_source ckqb_mid INVx2_ASAP7_75t_L
Xckqbb 0 vdd ckqb_mid ckqb INVx4_ASAP7_75t_L

* divider reset
Vrst_source rst_source 0 PWL(0p {vdd} 950p {vdd} 960p 0)
Xrsta 0 vdd rst_source rst_mid INVx1_ASAP7_75t_L
Xrstb 0 vdd rst_mid rst INVx2_ASAP7_75t_L

* divider chain
Xdiv4 ck8 ck8b rst ck4 ck4b vdd 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider
Cck1 ck1 0 {2f*cap_scale}
Cck1b ck1b 0 {2f*cap_scale}

* word stage inputs
Vw0 w0_source 0 PWL(0p 0 1300p 0 1320p {vdd} 1800p {vdd} 1820p {vdd} 2300p {vdd} 2320p {vdd} 2800p {vdd} 2820p 0 3300p 0 3320p {vdd} 3800p {vdd} 3820p 0 4300p 0 4320p 0 4800p 0 4820p {vdd} 5300p {vdd} 5320p {vdd})
Xw0 0 vdd w0_source w0 INVx2_ASAP7_75t_L
Vw1 w1_source 0 PWL(0p 0 1300p 0 1320p {vdd} 1800p {vdd} 1820p {vdd} 2300p {vdd} 2320p 0 2800p 0 2820p 0 3300p 0 3320p 0 3800p 0 3820p 0 4300p 0 4320p 0 4800p 0 4820p {vdd} 5300p {vdd} 5320p 0)
Xw1 0 vdd w1_source w1 INVx2_ASAP7_75t_L
Vw2 w2_source 0 PWL(0p 0 1300p 0 1320p {vdd} 1800p {vdd} 1820p {vdd} 2300p {vdd} 2320p {vdd} 2800p {vdd} 2820p 0 3300p 0 3320p {vdd} 3800p {vdd} 3820p {vdd} 4300p {vdd} 4320p 0 4800p 0 4820p {vdd} 5300p {vdd} 5320p {vdd})
Xw2 0 vdd w2_source w2 INVx2_ASAP7_75t_L
Vw3 w3_source 0 PWL(0p 0 1300p 0 1320p {vdd} 1800p {vdd} 1820p 0 2300p 0 2320p 0 2800p 0 2820p {vdd} 3300p {vdd} 3320p 0 3800p 0 3820p 0 4300p 0 4320p 0 4800p 0 4820p 0 5300p 0 5320p {vdd})
Xw3 0 vdd w3_source w3 INVx2_ASAP7_75t_L
Vw4 w4_source 0 PWL(0p 0 1550p 0 1570p {vdd} 2050p {vdd} 2070p 0 2550p 0 2570p {vdd} 3050p {vdd} 3070p {vdd} 3550p {vdd} 3570p 0 4050p 0 4070p {vdd} 4550p {vdd} 4570p 0 5050p 0 5070p 0 5550p 0 5570p 0)
Xw4 0 vdd w4_source w4 INVx2_ASAP7_75t_L
Vw5 w5_source 0 PWL(0p 0 1550p 0 1570p 0 2050p 0 2070p {vdd} 2550p {vdd} 2570p {vdd} 3050p {vdd} 3070p 0 3550p 0 3570p {vdd} 4050p {vdd} 4070p 0 4550p 0 4570p {vdd} 5050p {vdd} 5070p 0 5550p 0 5570p {vdd})
Xw5 0 vdd w5_source w5 INVx2_ASAP7_75t_L
Vw6 w6_source 0 PWL(0p 0 1550p 0 1570p {vdd} 2050p {vdd} 2070p {vdd} 2550p {vdd} 2570p {vdd} 3050p {vdd} 3070p {vdd} 3550p {vdd} 3570p {vdd} 4050p {vdd} 4070p {vdd} 4550p {vdd} 4570p 0 5050p 0 5070p {vdd} 5550p {vdd} 5570p {vdd})
Xw6 0 vdd w6_source w6 INVx2_ASAP7_75t_L
Vw7 w7_source 0 PWL(0p {vdd} 1550p {vdd} 1570p {vdd} 2050p {vdd} 2070p {vdd} 2550p {vdd} 2570p 0 3050p 0 3070p {vdd} 3550p {vdd} 3570p 0 4050p 0 4070p {vdd} 4550p {vdd} 4570p {vdd} 5050p {vdd} 5070p {vdd} 5550p {vdd} 5570p 0)
Xw7 0 vdd w7_source w7 INVx2_ASAP7_75t_L

* serializer
Xword w0 w1 w2 w3 w4 w5 w6 w7 ck2 ck2b d0 d1 d2 d3 vdd 0 kit_word_stage
Xmux4 d0 d1 d2 d3 ck4 ck4b q0 q1 vdd 0 tx_mux4
Xmux2 q0 q1 ck8 ck8b q vdd 0 tx_mux2
Xload 0 vdd q q_load INVx3_ASAP7_75t_L

* dummy clock mux on ck8 Q
Xclock vdd 0 ckq ckqb clock_q vdd 0 tx_mux2
Xclock_load 0 vdd clock_q clock_load INVx3_ASAP7_75t_L

.control
save v(q) v(ck8) v(ck8b) v(ck4) v(ck2) v(ck1) v(rst) v(d0) v(q0) v(q1) v(clock_q) v(ckq)
tran 0.5p 6777.0p
write tx_serializer_tb.raw v(q) v(ck8) v(ck8b) v(ck4) v(ck2) v(ck1) v(rst) v(d0) v(q0) v(q1) v(clock_q) v(ckq)
.endc
.end
