# Timing of the routed logic at one Liberty corner, with the derate of the SDC, on the routed
# parasitics as drawn and then with every wire's resistance and capacitance doubled
foreach file $::env(TIMING_LIB_FILES) {
    read_liberty $file
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
read_sdc $::env(BHALANE_SDC)

# Constraints as the timer holds them
write_sdc -no_timestamp $::env(TIMING_READBACK)

proc report_slacks {title} {
    puts "== ${title}worst slack"
    report_worst_slack -max -digits 3
    report_worst_slack -min -digits 3

    # Tightest endpoints of each path group
    foreach side {max min} {
        puts "== ${title}tightest $side"
        report_checks -path_delay $side -group_path_count 3 -endpoint_path_count 1 -format end -digits 3
    }

    # Word lines to the 4:2 mux, each launching edge of tx ck2
    foreach edge {rise fall} {
        foreach side {max min} {
            puts "== ${title}word $edge $side"
            report_checks -path_delay $side -${edge}_from [get_clocks tx_ck2] -to [get_ports {d[*]}] \
                -group_path_count 4 -endpoint_path_count 1 -format full_clock_expanded -digits 3
        }
    }

    # Bytes from tx ck1 into the 8:4 stage
    foreach side {max min} {
        puts "== ${title}byte $side"
        report_checks -path_delay $side -from [get_clocks tx_ck1] -to [get_clocks tx_ck2] \
            -format full_clock_expanded -digits 3
    }
}

report_slacks ""

# Doubled wires
# The routed database carries no parasitics of its own, so it is extracted again with the
# flow's rules and every resistance, ground and coupling capacitance is scaled before timing.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
adjust_rc -res_factor 2 -cc_factor 2 -gndc_factor 2
write_spef $::env(TIMING_DOUBLED_SPEF)
read_spef $::env(TIMING_DOUBLED_SPEF)

report_slacks "doubled rc "
