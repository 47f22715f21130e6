# Timing of the routed logic at one Liberty corner, with the derate of the SDC
foreach file $::env(TIMING_LIB_FILES) {
    read_liberty $file
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
read_sdc $::env(BHALANE_SDC)

# Constraints as the timer holds them
write_sdc -no_timestamp $::env(TIMING_READBACK)

puts "== worst slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Word lines to the 4:2 mux, each launching edge of tx ck2
foreach edge {rise fall} {
    foreach side {max min} {
        puts "== word $edge $side"
        report_checks -path_delay $side -${edge}_from [get_clocks tx_ck2] -to [get_ports {d[*]}] \
            -group_path_count 4 -endpoint_path_count 1 -format full_clock_expanded -digits 3
    }
}
