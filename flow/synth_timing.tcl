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

source [file join [file dirname [info script]] timing_readout.tcl]
set lines [timing_lines {slow fast}]

# Cells and their area from the Liberty
set area 0
foreach inst [get_cells *] {
    set area [expr {$area + [get_property [get_property $inst liberty_cell] area]}]
}
lappend lines "cells [llength [get_cells *]]"
lappend lines "cell_area_um2 $area"

write_readout $lines $::env(SYNTH_READOUT)
