###############################################################################
# Created by write_sdc
###############################################################################
current_design bhalane_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name rx_ck2 -period 500.0000 [get_ports {rx_ck2}]
set_propagated_clock [get_clocks {rx_ck2}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
