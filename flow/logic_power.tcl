# MASH power from its synthesised netlist
# Run as `sta -no_init -exit flow/logic_power.tcl` with LOGIC_LIBS, LOGIC_OUT, LOGIC_PERIOD_PS and
# LOGIC_ACTIVITY set; the nets' activity comes from the netlist run in LOGIC_OUT/activity.vcd.

set out $::env(LOGIC_OUT)
set period_ps $::env(LOGIC_PERIOD_PS)
set activity $::env(LOGIC_ACTIVITY)

foreach lib [split $::env(LOGIC_LIBS)] {
    read_liberty $lib
}
read_verilog $out/es_mash_netlist.v
link_design es_mash

# Clock at the fdiv rate, in the library's ps
create_clock -name fdiv -period $period_ps [get_ports fdiv]

# Annotate the nets from the simulation, then the inputs from the arguments
read_vcd -scope logic_activity/dut $out/activity.vcd
set_power_activity -input_ports [get_ports {nfrac_fb[*]}] -activity $activity -duty 0.5
set_power_activity -input_ports [get_ports {nint_fb[*]}] -activity 0 -duty 0.5
set_power_activity -input_ports [get_ports rst_fb] -activity 0 -duty 0

report_activity_annotation
report_power -digits 6 > $out/power.txt
report_power -digits 6

puts "logic_cells = [llength [get_cells *]]"
