* rx_clock_tree: balanced top-metal H-tree from the clock receiver to the 16 lanes' delay lines
* Wire R and C of each level come from the floorplan include (rx_tree_*), one pi section a
* segment and two for level 1, which is four times longer than the others.
.subckt rx_clock_tree ck_in ck_lane0 ck_lane1 ck_lane2 ck_lane3 ck_lane4 ck_lane5 ck_lane6
+ ck_lane7 ck_lane8 ck_lane9 ck_lane10 ck_lane11 ck_lane12 ck_lane13 ck_lane14 ck_lane15 vdd vss

* trunk, receiver to the root in the row channel
Xtrunk ck_in root vss rx_clock_tree_wire r={rx_tree_trunk_r} c={rx_tree_trunk}

* level 1, to the left and right groups of four columns, each restored by a repeater
Xl1_left root left_wire vss rx_clock_tree_long_wire r={rx_tree_level1_r} c={rx_tree_level1}
Xl1_right root right_wire vss rx_clock_tree_long_wire r={rx_tree_level1_r} c={rx_tree_level1}
Xrepeater_left left_wire left vdd vss rx_clock_tree_repeater
Xrepeater_right right_wire right vdd vss rx_clock_tree_repeater

* level 2, to each pair of columns
Xl2_0 left pair0 vss rx_clock_tree_wire r={rx_tree_level2_r} c={rx_tree_level2}
Xl2_1 left pair1 vss rx_clock_tree_wire r={rx_tree_level2_r} c={rx_tree_level2}
Xl2_2 right pair2 vss rx_clock_tree_wire r={rx_tree_level2_r} c={rx_tree_level2}
Xl2_3 right pair3 vss rx_clock_tree_wire r={rx_tree_level2_r} c={rx_tree_level2}

* level 3, to each column
Xl3_0 pair0 column0 vss rx_clock_tree_wire r={rx_tree_level3_r} c={rx_tree_level3}
Xl3_1 pair0 column1 vss rx_clock_tree_wire r={rx_tree_level3_r} c={rx_tree_level3}
Xl3_2 pair1 column2 vss rx_clock_tree_wire r={rx_tree_level3_r} c={rx_tree_level3}
Xl3_3 pair1 column3 vss rx_clock_tree_wire r={rx_tree_level3_r} c={rx_tree_level3}
Xl3_4 pair2 column4 vss rx_clock_tree_wire r={rx_tree_level3_r} c={rx_tree_level3}
Xl3_5 pair2 column5 vss rx_clock_tree_wire r={rx_tree_level3_r} c={rx_tree_level3}
Xl3_6 pair3 column6 vss rx_clock_tree_wire r={rx_tree_level3_r} c={rx_tree_level3}
Xl3_7 pair3 column7 vss rx_clock_tree_wire r={rx_tree_level3_r} c={rx_tree_level3}

* level 4, drops to the row-0 lane (even) and the row-1 lane (odd) of each column
Xl4_0 column0 tap0 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_1 column0 tap1 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_2 column1 tap2 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_3 column1 tap3 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_4 column2 tap4 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_5 column2 tap5 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_6 column3 tap6 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_7 column3 tap7 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_8 column4 tap8 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_9 column4 tap9 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_10 column5 tap10 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_11 column5 tap11 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_12 column6 tap12 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_13 column6 tap13 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_14 column7 tap14 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}
Xl4_15 column7 tap15 vss rx_clock_tree_wire r={rx_tree_level4_r} c={rx_tree_level4}

* local buffers, one in each lane beside its delay line
Xbuffer0 tap0 ck_lane0 vdd vss rx_clock_tree_buffer
Xbuffer1 tap1 ck_lane1 vdd vss rx_clock_tree_buffer
Xbuffer2 tap2 ck_lane2 vdd vss rx_clock_tree_buffer
Xbuffer3 tap3 ck_lane3 vdd vss rx_clock_tree_buffer
Xbuffer4 tap4 ck_lane4 vdd vss rx_clock_tree_buffer
Xbuffer5 tap5 ck_lane5 vdd vss rx_clock_tree_buffer
Xbuffer6 tap6 ck_lane6 vdd vss rx_clock_tree_buffer
Xbuffer7 tap7 ck_lane7 vdd vss rx_clock_tree_buffer
Xbuffer8 tap8 ck_lane8 vdd vss rx_clock_tree_buffer
Xbuffer9 tap9 ck_lane9 vdd vss rx_clock_tree_buffer
Xbuffer10 tap10 ck_lane10 vdd vss rx_clock_tree_buffer
Xbuffer11 tap11 ck_lane11 vdd vss rx_clock_tree_buffer
Xbuffer12 tap12 ck_lane12 vdd vss rx_clock_tree_buffer
Xbuffer13 tap13 ck_lane13 vdd vss rx_clock_tree_buffer
Xbuffer14 tap14 ck_lane14 vdd vss rx_clock_tree_buffer
Xbuffer15 tap15 ck_lane15 vdd vss rx_clock_tree_buffer
.ends rx_clock_tree

* one tree segment as a pi section
.subckt rx_clock_tree_wire a b vss params: r=1 c=1f
Rwire a b {r*res_scale} tc1={wire_tc1}
Cw_a a vss {c/2*wire_scale*cap_scale}
Cw_b b vss {c/2*wire_scale*cap_scale}
.ends rx_clock_tree_wire

* a long segment as two pi sections
.subckt rx_clock_tree_long_wire a b vss params: r=1 c=1f
Rwire_a a m {r/2*res_scale} tc1={wire_tc1}
Rwire_b m b {r/2*res_scale} tc1={wire_tc1}
Cw_a a vss {c/4*wire_scale*cap_scale}
Cw_m m vss {c/2*wire_scale*cap_scale}
Cw_b b vss {c/4*wire_scale*cap_scale}
.ends rx_clock_tree_long_wire

* local buffer, one inversion: restores the leaf's edge and drives its own line's first stage
.subckt rx_clock_tree_buffer in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=16 $ sharp edges into the line's 14-fin first stage
Nn out in vss vss nmos_lvt l=20n nfin=13 $ sharp edges into the line's 14-fin first stage
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_tree_buffer

* level-1 repeater, two inversions: drives its group's wire and eight local buffers
.subckt rx_clock_tree_repeater in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=320 $ fanout of four into the output stage
Nn1 mid in vss vss nmos_lvt l=20n nfin=265 $ fanout of four into the output stage
Np2 out mid vdd vdd pmos_lvt l=20n nfin=1280 $ full swing at the leaves at ss with doubled wires; at 800 fins the tap duty fell to 47%
Nn2 out mid vss vss nmos_lvt l=20n nfin=1060 $ as Np2, about 1.2 times weaker per fin
Cw_mid mid vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_tree_repeater
