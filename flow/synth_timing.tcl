# Pre-layout timing of the synthesised es_ctrl at the kit's slow and fast corners
# Run by flow/synth.sh as `sta -no_init -exit flow/synth_timing.tcl` with SYNTH_SLOW_LIBS, SYNTH_FAST_LIBS,
# SYNTH_NETLIST, SYNTH_SDC and SYNTH_READOUT set. No wires and ideal clocks: the netlist has neither.
# Writes each corner's worst slacks in ps (setup with recovery, hold with removal), the constraint problems, the
# cells and their Liberty area to SYNTH_READOUT, which es_flow_figures synth reads, and the worst paths to stdout.

define_corners slow fast
foreach lib [regexp -all -inline {\S+} $::env(SYNTH_SLOW_LIBS)] {
    read_liberty -corner slow $lib
}
foreach lib [regexp -all -inline {\S+} $::env(SYNTH_FAST_LIBS)] {
    read_liberty -corner fast $lib
}
read_verilog $::env(SYNTH_NETLIST)
link_design es_ctrl
read_sdc $::env(SYNTH_SDC)

set lines {}
foreach corner {slow fast} {
    lappend lines "corner $corner setup_ps [sta::worst_slack -corner $corner -max]\
 hold_ps [sta::worst_slack -corner $corner -min]"
    report_checks -corner $corner -path_delay min_max -group_path_count 3 -format end
    report_checks -corner $corner -path_delay max -fields {slew cap fanout}
    report_checks -corner $corner -path_delay min -fields {slew cap fanout}
}
check_setup -verbose
lappend lines "constraint_problems [llength [sta::check_timing_cmd 1 1 1 1 1 1 1]]"

# Cells and their area from the Liberty
set area 0
foreach inst [get_cells *] {
    set area [expr {$area + [get_property [get_property $inst liberty_cell] area]}]
}
lappend lines "cells [llength [get_cells *]]"
lappend lines "cell_area_um2 $area"

set file [open $::env(SYNTH_READOUT).part w]
puts $file [join $lines "\n"]
close $file
file rename -force $::env(SYNTH_READOUT).part $::env(SYNTH_READOUT)
