* tx_slice: data and forwarded-clock transmitters
* Long-net loads are the floorplan's: a deck with this level includes analog/floorplan_loads.sp.
.subckt tx_slice d0 d1 d2 d3 ck8i ck8ib ck8q ck8qb rst ck4 ck4b ck2 ck2b ck1 ck1b ck2w ck2wb
+ pad_data pad_clock vdd_data vdd_clock vddq_data vddq_clock vss

* divider chain on the I phase
Xdiv4 ck8i ck8ib rst ck4 ck4b vdd_data vss clock_divider
Xdiv2 ck4 ck4b rst ck2 ck2b vdd_data vss clock_divider
Xdiv1 ck2 ck2b rst ck1 ck1b vdd_data vss clock_divider

* word-stage ck2
* The 8:4 stage's clock tree hangs on ck2w, the divider's ck2 retimed onto the ck8 Q fall
* 218.75 ps after the ck8 I rise that moved it, so that the 4:2 capture falls in the middle of
* the word lines' window. A second divider would leave reset in either phase.
Xretime ck2 ck2b ck8i ck8ib ck8q ck8qb ck2w ck2wb vdd_data vss tx_clock_retime

* data path
Xmux4 d0 d1 d2 d3 ck4 ck4b m0 m1 vdd_data vss tx_mux4
Xmux2 m0 m1 ck8i ck8ib serial vdd_data vss tx_mux2
Xpre serial pu_n pd vdd_data vss tx_predriver
Xdrv pu_n pd drv_data vddq_data vss tx_driver
Xpad_data pad_data vss pad

* forwarded clock, a dummy mux on the Q phase
Xclk_mux vdd_clock vss ck8q ck8qb clk_serial vdd_clock vss tx_mux2
Xclk_pre clk_serial clk_pu_n clk_pd vdd_clock vss tx_predriver
Xclk_drv clk_pu_n clk_pd drv_clock vddq_clock vss tx_driver
Xpad_clock pad_clock vss pad

* pad straps, driver to bump, each one pi section
Rstrap_data drv_data pad_data {tx_wire_driver_pad_r*res_scale} tc1={wire_tc1}
Cw_drv_data drv_data vss {tx_wire_driver_pad/2*wire_scale*cap_scale}
Cw_pad_data pad_data vss {tx_wire_driver_pad/2*wire_scale*cap_scale}
Rstrap_clock drv_clock pad_clock {tx_wire_clock_driver_pad_r*res_scale} tc1={wire_tc1}
Cw_drv_clock drv_clock vss {tx_wire_clock_driver_pad/2*wire_scale*cap_scale}
Cw_pad_clock pad_clock vss {tx_wire_clock_driver_pad/2*wire_scale*cap_scale}

* long nets
Cw_d0 d0 vss {tx_wire_word_stage*wire_scale*cap_scale}
Cw_d1 d1 vss {tx_wire_word_stage*wire_scale*cap_scale}
Cw_d2 d2 vss {tx_wire_word_stage*wire_scale*cap_scale}
Cw_d3 d3 vss {tx_wire_word_stage*wire_scale*cap_scale}
Cw_ck4 ck4 vss {tx_wire_clock_tree*wire_scale*cap_scale}
Cw_ck4b ck4b vss {tx_wire_clock_tree*wire_scale*cap_scale}
Cw_m0 m0 vss {0.15f*wire_scale*cap_scale}
Cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
Cw_serial serial vss {0.15f*wire_scale*cap_scale}
Cw_clk_serial clk_serial vss {0.15f*wire_scale*cap_scale}
.ends tx_slice
