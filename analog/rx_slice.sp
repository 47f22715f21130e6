* rx_slice: far-end pads, comparators, demuxes and the forwarded-clock path
* Long-net loads are the floorplan's: a deck with this level includes analog/floorplan_loads.sp.

* One other lane's delay-line input: the line's first stage with its starving devices
* held on, loaded by about the next stage's gate.
.subckt rx_clock_spine_tap in vdd vss
Npstarve sp vss vdd vdd pmos_lvt l=20n nfin=14 $ as the line's first stage
Npswitch out in sp vdd pmos_lvt l=20n nfin=8 $ as the line's first stage
Nnswitch out in sn vss nmos_lvt l=20n nfin=6 $ as the line's first stage
Nnstarve sn vdd vss vss nmos_lvt l=20n nfin=13 $ as the line's first stage
Cnext out vss {1f*cap_scale}
Cw_sp sp vss {0.15f*wire_scale*cap_scale}
Cw_sn sn vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends rx_clock_spine_tap

.subckt rx_clock_spine_drop top line vdd vss
Rdrop top line {rx_wire_clock_spine_drop*1.156e15*res_scale}
Cw_top top vss {rx_wire_clock_spine_drop/2*wire_scale*cap_scale}
Cw_line line vss {rx_wire_clock_spine_drop/2*wire_scale*cap_scale}
Xtap line vdd vss rx_clock_spine_tap
.ends rx_clock_spine_drop

* Clock spine from the receiver's output (root, where the slice's own line hangs) to the
* other 15 lanes' lines, with the floorplan's wire loads. One pi section runs to each
* column of lanes: three to the left, four to the right, and a drop from each to its
* second-row lane. Wire resistance is the spine layer's 0.401 ohm for each 0.347 fF.
.subckt rx_clock_spine root vdd vss

* left run
Rl1 root l1 {rx_wire_clock_spine_left/3*1.156e15*res_scale}
Rl2 l1 l2 {rx_wire_clock_spine_left/3*1.156e15*res_scale}
Rl3 l2 l3 {rx_wire_clock_spine_left/3*1.156e15*res_scale}
Cw_l0 root vss {rx_wire_clock_spine_left/6*wire_scale*cap_scale}
Cw_l1 l1 vss {rx_wire_clock_spine_left/3*wire_scale*cap_scale}
Cw_l2 l2 vss {rx_wire_clock_spine_left/3*wire_scale*cap_scale}
Cw_l3 l3 vss {rx_wire_clock_spine_left/6*wire_scale*cap_scale}

* right run
Rr1 root r1 {rx_wire_clock_spine_right/4*1.156e15*res_scale}
Rr2 r1 r2 {rx_wire_clock_spine_right/4*1.156e15*res_scale}
Rr3 r2 r3 {rx_wire_clock_spine_right/4*1.156e15*res_scale}
Rr4 r3 r4 {rx_wire_clock_spine_right/4*1.156e15*res_scale}
Cw_r0 root vss {rx_wire_clock_spine_right/8*wire_scale*cap_scale}
Cw_r1 r1 vss {rx_wire_clock_spine_right/4*wire_scale*cap_scale}
Cw_r2 r2 vss {rx_wire_clock_spine_right/4*wire_scale*cap_scale}
Cw_r3 r3 vss {rx_wire_clock_spine_right/4*wire_scale*cap_scale}
Cw_r4 r4 vss {rx_wire_clock_spine_right/8*wire_scale*cap_scale}

* lines on the slice row
Xl1 l1 vdd vss rx_clock_spine_tap
Xl2 l2 vdd vss rx_clock_spine_tap
Xl3 l3 vdd vss rx_clock_spine_tap
Xr1 r1 vdd vss rx_clock_spine_tap
Xr2 r2 vdd vss rx_clock_spine_tap
Xr3 r3 vdd vss rx_clock_spine_tap
Xr4 r4 vdd vss rx_clock_spine_tap

* second-row lines, the first beside the slice's own lane
Xd0 root d0 vdd vss rx_clock_spine_drop
Xdl1 l1 dl1 vdd vss rx_clock_spine_drop
Xdl2 l2 dl2 vdd vss rx_clock_spine_drop
Xdl3 l3 dl3 vdd vss rx_clock_spine_drop
Xdr1 r1 dr1 vdd vss rx_clock_spine_drop
Xdr2 r2 dr2 vdd vss rx_clock_spine_drop
Xdr3 r3 dr3 vdd vss rx_clock_spine_drop
Xdr4 r4 dr4 vdd vss rx_clock_spine_drop
.ends rx_clock_spine

.subckt rx_slice pad_data pad_clock vref ibias cal
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ code0 code1 code2 code3 code4 rst
+ qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 ck ck2 ck2b ck1
+ vdd_data vdd_clock vss

* pads and terminations
Xpad_data pad_data vss pad
Xterm_data pad_data vss rx_termination
Xpad_clock pad_clock vss pad
Xterm_clock pad_clock vss rx_termination

* bias
Xbias ibias bias_cmp bias_dly vdd_data vss rx_bias

* forwarded clock
Xreceiver pad_clock ck_rx vdd_clock vss rx_clock_receiver
Xspine ck_rx vdd_clock vss rx_clock_spine
Xline ck_rx code0 code1 code2 code3 code4 bias_dly ck_line vdd_data vss rx_delay_line
* The receiver inverts, so the buffer's complement output is the slice's ck.
Xbuffer ck_line ckb ck vdd_data vss rx_clock_buffer

* RX dividers
Xdiv4 ck ckb rst ck4 ck4b vdd_data vss clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd_data vss clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd_data vss clock_divider

* comparator A on ck, B on ckb
Xswitch_a pad_data vref cal in_a vdd_data vss rx_input_switch
Xswitch_b pad_data vref cal in_b vdd_data vss rx_input_switch
Xcomp_a in_a vref ck trima0 trima1 trima2 trima3 trima4 trima5 bias_cmp da da_n vdd_data vss rx_comparator
Xcomp_b in_b vref ckb trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 bias_cmp db db_n vdd_data vss rx_comparator

* demuxes
Xdemux_a da ck ck4 ck4b ck2 ck2b qa0 qa1 qa2 qa3 vdd_data vss rx_demux
Xdemux_b db ckb ck4 ck4b ck2 ck2b qb0 qb1 qb2 qb3 vdd_data vss rx_demux

* long nets
Cw_pad pad_data vss {rx_wire_pad_comparator*wire_scale*cap_scale}
Cw_pad_clock pad_clock vss {rx_wire_clock_pad_receiver*wire_scale*cap_scale}
Cw_ck_rx ck_rx vss {rx_wire_receiver_line*wire_scale*cap_scale}
Cw_ck_line ck_line vss {rx_wire_line_buffer*wire_scale*cap_scale}
Cw_ck ck vss {rx_wire_clock_tree*wire_scale*cap_scale}
Cw_ckb ckb vss {rx_wire_clock_tree_b*wire_scale*cap_scale}
Cw_bias_cmp bias_cmp vss {0.15f*wire_scale*cap_scale}
Cw_bias_dly bias_dly vss {0.15f*wire_scale*cap_scale}
Cw_ck4 ck4 vss {rx_wire_divider_demux*wire_scale*cap_scale}
Cw_ck4b ck4b vss {rx_wire_divider_demux*wire_scale*cap_scale}
Cw_in_a in_a vss {0.15f*wire_scale*cap_scale}
Cw_in_b in_b vss {0.15f*wire_scale*cap_scale}
Cw_da da vss {0.15f*wire_scale*cap_scale}
Cw_db db vss {0.15f*wire_scale*cap_scale}
.ends rx_slice
