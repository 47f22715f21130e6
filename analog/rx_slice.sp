* rx_slice: far-end pads, comparators, demuxes and the forwarded-clock path
* Long-net loads are the floorplan's: a deck with this level includes analog/floorplan_loads.sp.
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
Xline ck_rx code0 code1 code2 code3 code4 bias_dly ck_line vdd_data vss rx_delay_line
Xbuffer ck_line ck ckb vdd_data vss rx_clock_buffer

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
