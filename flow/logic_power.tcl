# Control logic power from a netlist
# Run as `sta -no_init -exit flow/logic_power.tcl` with LOGIC_LIBS, LOGIC_NETLIST, LOGIC_OUT, LOGIC_PERIOD_PS and
# LOGIC_ACTIVITY set, and LOGIC_SPEF for a routed netlist, whose clock tree is then propagated with its wires.
# The nets' activity comes from the netlist run in LOGIC_OUT/activity.vcd.

set out $::env(LOGIC_OUT)
set period_ps $::env(LOGIC_PERIOD_PS)
set activity $::env(LOGIC_ACTIVITY)
set spef [expr {[info exists ::env(LOGIC_SPEF)] ? $::env(LOGIC_SPEF) : ""}]

foreach lib [split $::env(LOGIC_LIBS)] {
    read_liberty $lib
}
read_verilog $::env(LOGIC_NETLIST)
link_design es_ctrl

# Clocks in the library's ps: reference, fdiv and its half-cycle tap at the locked rate, APB at 100 MHz
create_clock -name ref_clk -period $period_ps [get_ports ref_clk]
create_clock -name fdiv -period $period_ps [get_ports fdiv]
create_clock -name fdiv_half -period $period_ps -waveform [list [expr {$period_ps / 2}] $period_ps] \
    [get_ports fdiv_half]
create_clock -name pclk -period 10000 [get_ports pclk]
set_clock_groups -asynchronous -group ref_clk -group fdiv -group fdiv_half -group pclk

# Load the extracted wires of a routed netlist and list the drivers left without them
if {$spef ne ""} {
    set_propagated_clock [all_clocks]
    read_spef $spef
    report_parasitic_annotation -report_unannotated
}

# Annotate the nets from the simulation, then the bus inputs from the arguments
read_vcd -scope logic_activity/dut $out/activity.vcd
set_power_activity -input_ports [get_ports {psel penable pwrite paddr[*] pwdata[*]}] -activity $activity -duty 0.5
set_power_activity -input_ports [get_ports presetn] -activity 0 -duty 1

report_activity_annotation
report_power -digits 6 > $out/power.txt
report_power -digits 6

puts "logic_cells = [llength [get_cells *]]"
