# The platform's wire and via RC, doubled
# Placement, the clock tree and every repair step estimate their wires with these values, so
# the routed logic closes with its wire RC doubled as well as drawn. The final extraction
# does not read them.
proc doubled_rc {words} {
    set doubled {}
    set scale_next 0
    foreach word $words {
        if {$scale_next} {
            set word [expr {2.0 * $word}]
        }
        set scale_next [expr {$word in {-resistance -capacitance}}]
        lappend doubled $word
    }
    return $doubled
}

set platform_rc [open $::env(PLATFORM_DIR)/setRC.tcl]
foreach line [split [read $platform_rc] "\n"] {
    if {[regexp {^\s*(set_layer_rc|set_wire_rc)\s} $line]} {
        {*}[doubled_rc $line]
    } elseif {[regexp {^\s*[^#\s]} $line]} {
        error "doubled_rc.tcl cannot read the platform's line: $line"
    }
}
close $platform_rc
