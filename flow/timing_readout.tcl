# Timing read-out of es_ctrl, shared by the flow bench (routed layout) and the synth bench (synthesised netlist)
# Sourced in OpenROAD or OpenSTA after the design, its constraints and its corners are loaded.

# Each corner's worst setup and hold slack in ps and the count of constraint problems (check_setup), as read-out
# lines; the worst paths and the constraint check go to stdout: timing_lines CORNERS
proc timing_lines {corners} {
    set lines {}
    foreach corner $corners {
        lappend lines "corner $corner setup_ps [sta::worst_slack -corner $corner -max]\
 hold_ps [sta::worst_slack -corner $corner -min]"
        report_checks -corner $corner -path_delay min_max -group_path_count 3 -format end
        report_checks -corner $corner -path_delay max -fields {slew cap fanout}
        report_checks -corner $corner -path_delay min -fields {slew cap fanout}
    }
    check_setup -verbose
    lappend lines "constraint_problems [llength [sta::check_timing_cmd 1 1 1 1 1 1 1]]"
    return $lines
}

# Write the lines to PATH whole, through a part file: write_readout LINES PATH
proc write_readout {lines path} {
    set file [open $path.part w]
    puts $file [join $lines "\n"]
    close $file
    file rename -force $path.part $path
}
