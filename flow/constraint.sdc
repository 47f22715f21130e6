# bhalane logic constraints, in ps and fF

set derate_pct 5

# Divider delay from clock in to output, clock_divider bench (schematic, ff 12.2 ps, ss 22.9 ps)
set divider_min 12
set divider_max 23

# 4:2 mux d latch window around ck4 rising at the mux, tx_mux4 window bench (schematic),
# worst of tt, ss and ff: setup 29.1 ps at ss, hold -8.0 ps at ff. A negative hold lets
# d move up to 8 ps before the edge.
set mux_setup 30
set mux_hold -8

# RX clocks, ck1 one divider delay after a ck2 rising edge
create_clock -name rx_ck2 -period 500 -waveform {0 250} [get_ports rx_ck2]
create_clock -name rx_ck1 -period 1000 -waveform {0 500} [get_ports rx_ck1]
set_clock_latency -source -min $divider_min [get_clocks rx_ck1]
set_clock_latency -source -max $divider_max [get_clocks rx_ck1]

# TX clocks counted from ck4 rising at the 4:2 mux
# ck4 never enters the logic. It stands for the mux latches that take d.
create_clock -name tx_ck4 -period 250 -waveform {0 125}

# The word stage's ck2 is the divider's ck2 retimed by two C2MOS flops, on ck8 I rising and
# then on the following ck8 Q falling edge, so its port edge sits 218.75 ps after ck4 rises,
# moved by the retime flop's clock-to-q less the divider delay (-11 to +11 ps).
set retime_min -11
set retime_max 11
create_clock -name tx_ck2 -period 500 -waveform {218.75 468.75} [get_ports tx_ck2]
set_clock_latency -source -min $retime_min [get_clocks tx_ck2]
set_clock_latency -source -max $retime_max [get_clocks tx_ck2]

# ck1 stays on the divider chain, two divider delays after ck4 rising. The byte lines change
# after each ck1 edge, and the timer pairs them with the next ck2 fall, which takes them.
create_clock -name tx_ck1 -period 1000 -waveform {0 500} [get_ports tx_ck1]
set_clock_latency -source -min [expr {2 * $divider_min}] [get_clocks tx_ck1]
set_clock_latency -source -max [expr {2 * $divider_max}] [get_clocks tx_ck1]

# The TX and RX dividers run from unrelated clocks
set_clock_groups -asynchronous -group {rx_ck1 rx_ck2} -group {tx_ck1 tx_ck2 tx_ck4}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks {rx_ck1 rx_ck2 tx_ck1 tx_ck2}]
}

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
set_load 1.5 [get_ports {d[*]}]

# Demux bits launch on rx ck2 rising and are taken on ck2 falling. Over their wires to the
# logic they arrive 58 ps (tt) and 97 ps (ss) after the logic's ck2 rises (demux bench).
set demux [get_ports {demux_a[*] demux_b[*]}]
set_input_delay -clock rx_ck2 -max 110 $demux
set_input_delay -clock rx_ck2 -min 10 $demux

# Host side on rx ck1, trims and delay code included
set rx_host [get_ports {address[*] write_data[*] write_enable}]
set rx_outputs [get_ports {read_data[*] cal trim_a[*] trim_b[*] delay_gray[*] rx_word[*] status[*]}]
set_input_delay -clock rx_ck1 -max 200 $rx_host
set_input_delay -clock rx_ck1 -min 0 $rx_host
set_output_delay -clock rx_ck1 -max 200 $rx_outputs
set_output_delay -clock rx_ck1 -min 0 $rx_outputs

# Resets are released a tenth of a ck1 period after the edge, so they also recover before the
# next ck2 edge (rx ck2 falling, the retimed tx ck2 rising)
set_input_delay -clock rx_ck1 -max 100 [get_ports rx_reset]
set_input_delay -clock rx_ck1 -min 0 [get_ports rx_reset]
set_input_delay -clock tx_ck1 -max 100 [get_ports tx_reset]
set_input_delay -clock tx_ck1 -min 0 [get_ports tx_reset]

# Pattern and fixed word on tx ck1
set tx_host [get_ports {pattern[*] fixed_word[*]}]
set_input_delay -clock tx_ck1 -max 200 $tx_host
set_input_delay -clock tx_ck1 -min 0 $tx_host
set_output_delay -clock tx_ck1 -max 200 [get_ports {tx_word[*]}]
set_output_delay -clock tx_ck1 -min 0 [get_ports {tx_word[*]}]

# Word lines into the 4:2 mux d latches, which close on ck4 rising
set_output_delay -clock tx_ck4 -max $mux_setup [get_ports {d[*]}]
set_output_delay -clock tx_ck4 -min [expr {-$mux_hold}] [get_ports {d[*]}]

# A word line launched on a tx_ck2 edge is taken by the second ck4 rise after it, about 281 ps
# later, in the middle of its window. Hold stays on the first ck4 rise, 31 ps after launch.
set_multicycle_path -setup 2 -from [get_clocks tx_ck2] -to [get_ports {d[*]}]

# Derate
set early [expr {1.0 - $derate_pct / 100.0}]
set late [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -early -cell_delay $early
set_timing_derate -early -net_delay $early
set_timing_derate -late -cell_delay $late
set_timing_derate -late -net_delay $late
