* kit_word_stage: kit-cell stand-in for the synthesised 8:4 stage
* Serial order of each eight-bit group is w0 first, w7 last.
.subckt kit_word_stage w0 w1 w2 w3 w4 w5 w6 w7 ck2 ck2b d0 d1 d2 d3 vdd vss

* capture on ck2 rising
Xrise0 vss vdd ck2 w0 n0r DFFHQNx1_ASAP7_75t_L
Xrise1 vss vdd ck2 w2 n1r DFFHQNx1_ASAP7_75t_L
Xrise2 vss vdd ck2 w1 n2r DFFHQNx1_ASAP7_75t_L
Xrise3 vss vdd ck2 w3 n3r DFFHQNx1_ASAP7_75t_L

* capture on ck2 falling
Xfall0 vss vdd ck2b w4 n0f DFFHQNx1_ASAP7_75t_L
Xfall1 vss vdd ck2b w6 n1f DFFHQNx1_ASAP7_75t_L
Xfall2 vss vdd ck2b w5 n2f DFFHQNx1_ASAP7_75t_L
Xfall3 vss vdd ck2b w7 n3f DFFHQNx1_ASAP7_75t_L

* half-rate select, ck2 high passes the falling-edge flop
* Each flop changes just after it is deselected, so d stays glitch-free.
Xsel0 vss vdd ck2 n0f n0r ck2b d0 AOI22xp5_ASAP7_75t_L
Xsel1 vss vdd ck2 n1f n1r ck2b d1 AOI22xp5_ASAP7_75t_L
Xsel2 vss vdd ck2 n2f n2r ck2b d2 AOI22xp5_ASAP7_75t_L
Xsel3 vss vdd ck2 n3f n3r ck2b d3 AOI22xp5_ASAP7_75t_L
.ends kit_word_stage
