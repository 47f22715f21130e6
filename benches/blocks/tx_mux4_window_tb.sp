tx_mux4 input window, d0..d3 moved against ck4 rising
* cells: analog/clock_divider.sp analog/tx_mux4.sp analog/tx_mux2.sp
* kit: INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx3_ASAP7_75t_L INVx4_ASAP7_75t_L AOI22xp5_ASAP7_75t_L
* written by benches/blocks/tx_mux4_window_tb.py

.include $ROOT/analog/floorplan_loads.sp
Vdd vdd 0 {vdd}

* ck8 through kit inverter chains
Vck8 ck8_source 0 PULSE(0 {vdd} 0p 10p 10p 52.5p 125p)
Vck8b ck8b_source 0 PULSE({vdd} 0 0p 10p 10p 52.5p 125p)
Xck8a 0 vdd ck8_source ck8_mid INVx2_ASAP7_75t_L
Xck8b 0 vdd ck8_mid ck8 INVx4_ASAP7_75t_L
Xck8ba 0 vdd ck8b_source ck8b_mid INVx2_ASAP7_75t_L
Xck8bb 0 vdd ck8b_mid ck8b INVx4_ASAP7_75t_L

* divider reset
Vrst_source rst_source 0 PWL(0p {vdd} 200p {vdd} 210p 0)
Xrsta 0 vdd rst_source rst_mid INVx1_ASAP7_75t_L
Xrstb 0 vdd rst_mid rst INVx2_ASAP7_75t_L

* TX dividers
Xdiv4 ck8 ck8b rst ck4 ck4b vdd 0 clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd 0 clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd 0 clock_divider
Cck4 ck4 0 {tx_wire_clock_tree*wire_scale*cap_scale}
Cck4b ck4b 0 {tx_wire_clock_tree*wire_scale*cap_scale}
Cck1 ck1 0 {2f*cap_scale}
Cck1b ck1b 0 {2f*cap_scale}

* d lines from AOI22 cells as in kit_word_stage
Vd0 d0_source 0 PWL(0p 0 717p 0 737p {vdd} 967p {vdd} 987p 0 1221p 0 1241p {vdd} 1471p {vdd} 1491p 0 1725p 0 1745p {vdd} 1975p {vdd} 1995p 0 2229p 0 2249p {vdd} 2479p {vdd} 2499p 0 2733p 0 2753p {vdd} 2983p {vdd} 3003p 0 3237p 0 3257p {vdd} 3487p {vdd} 3507p 0 3741p 0 3761p {vdd} 3991p {vdd} 4011p 0 4245p 0 4265p {vdd} 4495p {vdd} 4515p 0 4749p 0 4769p {vdd} 4999p {vdd} 5019p 0)
Xd0a 0 vdd d0_source d0_mid INVx1_ASAP7_75t_L
Xd0b 0 vdd d0_mid vdd 0 0 d0 AOI22xp5_ASAP7_75t_L
Cd0 d0 0 {tx_wire_word_stage*wire_scale*cap_scale}
Vd1 d1_source 0 PWL(0p 0 718p 0 738p {vdd} 968p {vdd} 988p 0 1222p 0 1242p {vdd} 1472p {vdd} 1492p 0 1726p 0 1746p {vdd} 1976p {vdd} 1996p 0 2230p 0 2250p {vdd} 2480p {vdd} 2500p 0 2734p 0 2754p {vdd} 2984p {vdd} 3004p 0 3238p 0 3258p {vdd} 3488p {vdd} 3508p 0 3742p 0 3762p {vdd} 3992p {vdd} 4012p 0 4246p 0 4266p {vdd} 4496p {vdd} 4516p 0 4750p 0 4770p {vdd} 5000p {vdd} 5020p 0)
Xd1a 0 vdd d1_source d1_mid INVx1_ASAP7_75t_L
Xd1b 0 vdd d1_mid vdd 0 0 d1 AOI22xp5_ASAP7_75t_L
Cd1 d1 0 {tx_wire_word_stage*wire_scale*cap_scale}
Vd2 d2_source 0 PWL(0p 0 719p 0 739p {vdd} 969p {vdd} 989p 0 1223p 0 1243p {vdd} 1473p {vdd} 1493p 0 1727p 0 1747p {vdd} 1977p {vdd} 1997p 0 2231p 0 2251p {vdd} 2481p {vdd} 2501p 0 2735p 0 2755p {vdd} 2985p {vdd} 3005p 0 3239p 0 3259p {vdd} 3489p {vdd} 3509p 0 3743p 0 3763p {vdd} 3993p {vdd} 4013p 0 4247p 0 4267p {vdd} 4497p {vdd} 4517p 0 4751p 0 4771p {vdd} 5001p {vdd} 5021p 0)
Xd2a 0 vdd d2_source d2_mid INVx1_ASAP7_75t_L
Xd2b 0 vdd d2_mid vdd 0 0 d2 AOI22xp5_ASAP7_75t_L
Cd2 d2 0 {tx_wire_word_stage*wire_scale*cap_scale}
Vd3 d3_source 0 PWL(0p 0 720p 0 740p {vdd} 970p {vdd} 990p 0 1224p 0 1244p {vdd} 1474p {vdd} 1494p 0 1728p 0 1748p {vdd} 1978p {vdd} 1998p 0 2232p 0 2252p {vdd} 2482p {vdd} 2502p 0 2736p 0 2756p {vdd} 2986p {vdd} 3006p 0 3240p 0 3260p {vdd} 3490p {vdd} 3510p 0 3744p 0 3764p {vdd} 3994p {vdd} 4014p 0 4248p 0 4268p {vdd} 4498p {vdd} 4518p 0 4752p 0 4772p {vdd} 5002p {vdd} 5022p 0)
Xd3a 0 vdd d3_source d3_mid INVx1_ASAP7_75t_L
Xd3b 0 vdd d3_mid vdd 0 0 d3 AOI22xp5_ASAP7_75t_L
Cd3 d3 0 {tx_wire_word_stage*wire_scale*cap_scale}

* serializer
Xmux4 d0 d1 d2 d3 ck4 ck4b q0 q1 vdd 0 tx_mux4
Xmux2 q0 q1 ck8 ck8b q vdd 0 tx_mux2
Xload 0 vdd q q_load INVx3_ASAP7_75t_L

.control
save v(q) v(ck8) v(ck4) v(d0) v(d1) v(d2) v(d3)
tran 2p 5500.0p
write tx_mux4_window_tb.raw v(q) v(ck8) v(ck4) v(d0) v(d1) v(d2) v(d3)
.endc
.end
