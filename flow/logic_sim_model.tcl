# Cell models of an es_ctrl netlist for simulation
# Run as `yosys -c flow/logic_sim_model.tcl` with LOGIC_LIBS, LOGIC_NETLIST and LOGIC_SIM set. Each kit cell
# becomes a module from its Liberty function. The kit's filler, tap and decap cells have no Liberty entry, so a
# netlist holding one stops here; the flow writes its final netlist without those physical-only cells.

yosys -import

# Read the cells with their functions, then the netlist, and check that every cell has a model
foreach lib [split $::env(LOGIC_LIBS)] {
    read_liberty -ignore_miss_func $lib
}
read_verilog $::env(LOGIC_NETLIST)
hierarchy -check -top es_ctrl

# Write the netlist with its cell models
write_verilog -noattr $::env(LOGIC_SIM)
