* kit_word_stage: kit-cell stand-in for the synthesised 8:4 stage, XOR double data rate
* Serial order of each eight-bit group is w0 first, w7 last.
.subckt kit_word_stage w0 w1 w2 w3 w4 w5 w6 w7 ck2 ck2b d0 d1 d2 d3 vdd vss
Xcore w0 w1 w2 w3 w4 w5 w6 w7 ck2 ck2b d0 d1 d2 d3 vdd vss word_stage_core
.ends kit_word_stage

* One inverter pair on the word stage's ck2. The lane and the serializer bench chain them
* behind the slice's retimed ck2 (ck2w), with one inverter for ck2b at the end, to give the
* routed clock tree's latency at each corner.
.subckt word_clock_pair ck2 late vdd vss
Xfirst vss vdd ck2 middle INVx2_ASAP7_75t_L
Xsecond vss vdd middle late INVx2_ASAP7_75t_L
Cw_middle middle vss {0.15f*wire_scale*cap_scale}
.ends word_clock_pair

* The word lines of the benches change on both ck2 edges, so both halves are held
* first. Lines d0..d3 then change only through r (ck2 rising) or f (ck2 falling) and
* one XOR, as in rtl/tx_word_path.sv. Each XOR is an AOI22 fed by both polarities.
.subckt word_stage_core w0 w1 w2 w3 w4 w5 w6 w7 ck2 ck2b d0 d1 d2 d3 vdd vss

* d0: w0 after ck2 falls, w4 after ck2 rises
Xhold_first0 vss vdd ck2 w0 first0_n DFFHQNx1_ASAP7_75t_L
Xhold_last0 vss vdd ck2b w4 last0_n DFFHQNx1_ASAP7_75t_L
Xfall0 vss vdd ck2b fall0_d fall0_n DFFHQNx1_ASAP7_75t_L
Xrise0 vss vdd ck2 rise0_d rise0_n DFFHQNx1_ASAP7_75t_L
Xinv_first0 vss vdd first0_n first0 INVx1_ASAP7_75t_L
Xinv_last0 vss vdd last0_n last0 INVx1_ASAP7_75t_L
Xinv_fall0 vss vdd fall0_n fall0 INVx1_ASAP7_75t_L
Xinv_rise0 vss vdd rise0_n rise0 INVx1_ASAP7_75t_L
Xxor_fall0 vss vdd first0_n rise0_n rise0 first0 fall0_d AOI22xp5_ASAP7_75t_L
Xxor_rise0 vss vdd last0_n fall0_n fall0 last0 rise0_d AOI22xp5_ASAP7_75t_L
Xxor_out0 vss vdd rise0_n fall0_n fall0 rise0 d0 AOI22xp5_ASAP7_75t_L

* d1: w2 after ck2 falls, w6 after ck2 rises
Xhold_first1 vss vdd ck2 w2 first1_n DFFHQNx1_ASAP7_75t_L
Xhold_last1 vss vdd ck2b w6 last1_n DFFHQNx1_ASAP7_75t_L
Xfall1 vss vdd ck2b fall1_d fall1_n DFFHQNx1_ASAP7_75t_L
Xrise1 vss vdd ck2 rise1_d rise1_n DFFHQNx1_ASAP7_75t_L
Xinv_first1 vss vdd first1_n first1 INVx1_ASAP7_75t_L
Xinv_last1 vss vdd last1_n last1 INVx1_ASAP7_75t_L
Xinv_fall1 vss vdd fall1_n fall1 INVx1_ASAP7_75t_L
Xinv_rise1 vss vdd rise1_n rise1 INVx1_ASAP7_75t_L
Xxor_fall1 vss vdd first1_n rise1_n rise1 first1 fall1_d AOI22xp5_ASAP7_75t_L
Xxor_rise1 vss vdd last1_n fall1_n fall1 last1 rise1_d AOI22xp5_ASAP7_75t_L
Xxor_out1 vss vdd rise1_n fall1_n fall1 rise1 d1 AOI22xp5_ASAP7_75t_L

* d2: w1 after ck2 falls, w5 after ck2 rises
Xhold_first2 vss vdd ck2 w1 first2_n DFFHQNx1_ASAP7_75t_L
Xhold_last2 vss vdd ck2b w5 last2_n DFFHQNx1_ASAP7_75t_L
Xfall2 vss vdd ck2b fall2_d fall2_n DFFHQNx1_ASAP7_75t_L
Xrise2 vss vdd ck2 rise2_d rise2_n DFFHQNx1_ASAP7_75t_L
Xinv_first2 vss vdd first2_n first2 INVx1_ASAP7_75t_L
Xinv_last2 vss vdd last2_n last2 INVx1_ASAP7_75t_L
Xinv_fall2 vss vdd fall2_n fall2 INVx1_ASAP7_75t_L
Xinv_rise2 vss vdd rise2_n rise2 INVx1_ASAP7_75t_L
Xxor_fall2 vss vdd first2_n rise2_n rise2 first2 fall2_d AOI22xp5_ASAP7_75t_L
Xxor_rise2 vss vdd last2_n fall2_n fall2 last2 rise2_d AOI22xp5_ASAP7_75t_L
Xxor_out2 vss vdd rise2_n fall2_n fall2 rise2 d2 AOI22xp5_ASAP7_75t_L

* d3: w3 after ck2 falls, w7 after ck2 rises
Xhold_first3 vss vdd ck2 w3 first3_n DFFHQNx1_ASAP7_75t_L
Xhold_last3 vss vdd ck2b w7 last3_n DFFHQNx1_ASAP7_75t_L
Xfall3 vss vdd ck2b fall3_d fall3_n DFFHQNx1_ASAP7_75t_L
Xrise3 vss vdd ck2 rise3_d rise3_n DFFHQNx1_ASAP7_75t_L
Xinv_first3 vss vdd first3_n first3 INVx1_ASAP7_75t_L
Xinv_last3 vss vdd last3_n last3 INVx1_ASAP7_75t_L
Xinv_fall3 vss vdd fall3_n fall3 INVx1_ASAP7_75t_L
Xinv_rise3 vss vdd rise3_n rise3 INVx1_ASAP7_75t_L
Xxor_fall3 vss vdd first3_n rise3_n rise3 first3 fall3_d AOI22xp5_ASAP7_75t_L
Xxor_rise3 vss vdd last3_n fall3_n fall3 last3 rise3_d AOI22xp5_ASAP7_75t_L
Xxor_out3 vss vdd rise3_n fall3_n fall3 rise3 d3 AOI22xp5_ASAP7_75t_L

* wire loads
Cw_first0_n first0_n vss {0.15f*wire_scale*cap_scale}
Cw_first0 first0 vss {0.15f*wire_scale*cap_scale}
Cw_last0_n last0_n vss {0.15f*wire_scale*cap_scale}
Cw_last0 last0 vss {0.15f*wire_scale*cap_scale}
Cw_fall0_n fall0_n vss {0.15f*wire_scale*cap_scale}
Cw_fall0 fall0 vss {0.15f*wire_scale*cap_scale}
Cw_fall0_d fall0_d vss {0.15f*wire_scale*cap_scale}
Cw_rise0_n rise0_n vss {0.15f*wire_scale*cap_scale}
Cw_rise0 rise0 vss {0.15f*wire_scale*cap_scale}
Cw_rise0_d rise0_d vss {0.15f*wire_scale*cap_scale}
Cw_first1_n first1_n vss {0.15f*wire_scale*cap_scale}
Cw_first1 first1 vss {0.15f*wire_scale*cap_scale}
Cw_last1_n last1_n vss {0.15f*wire_scale*cap_scale}
Cw_last1 last1 vss {0.15f*wire_scale*cap_scale}
Cw_fall1_n fall1_n vss {0.15f*wire_scale*cap_scale}
Cw_fall1 fall1 vss {0.15f*wire_scale*cap_scale}
Cw_fall1_d fall1_d vss {0.15f*wire_scale*cap_scale}
Cw_rise1_n rise1_n vss {0.15f*wire_scale*cap_scale}
Cw_rise1 rise1 vss {0.15f*wire_scale*cap_scale}
Cw_rise1_d rise1_d vss {0.15f*wire_scale*cap_scale}
Cw_first2_n first2_n vss {0.15f*wire_scale*cap_scale}
Cw_first2 first2 vss {0.15f*wire_scale*cap_scale}
Cw_last2_n last2_n vss {0.15f*wire_scale*cap_scale}
Cw_last2 last2 vss {0.15f*wire_scale*cap_scale}
Cw_fall2_n fall2_n vss {0.15f*wire_scale*cap_scale}
Cw_fall2 fall2 vss {0.15f*wire_scale*cap_scale}
Cw_fall2_d fall2_d vss {0.15f*wire_scale*cap_scale}
Cw_rise2_n rise2_n vss {0.15f*wire_scale*cap_scale}
Cw_rise2 rise2 vss {0.15f*wire_scale*cap_scale}
Cw_rise2_d rise2_d vss {0.15f*wire_scale*cap_scale}
Cw_first3_n first3_n vss {0.15f*wire_scale*cap_scale}
Cw_first3 first3 vss {0.15f*wire_scale*cap_scale}
Cw_last3_n last3_n vss {0.15f*wire_scale*cap_scale}
Cw_last3 last3 vss {0.15f*wire_scale*cap_scale}
Cw_fall3_n fall3_n vss {0.15f*wire_scale*cap_scale}
Cw_fall3 fall3 vss {0.15f*wire_scale*cap_scale}
Cw_fall3_d fall3_d vss {0.15f*wire_scale*cap_scale}
Cw_rise3_n rise3_n vss {0.15f*wire_scale*cap_scale}
Cw_rise3 rise3 vss {0.15f*wire_scale*cap_scale}
Cw_rise3_d rise3_d vss {0.15f*wire_scale*cap_scale}
.ends word_stage_core
