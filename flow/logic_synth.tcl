# MASH synthesis to the ASAP7 cells
# Run as `yosys -c flow/logic_synth.tcl` with LOGIC_LIBS, LOGIC_SEQ_LIB, LOGIC_OUT and LOGIC_PERIOD_PS set.
# It writes the netlist and a copy of it with cell models for simulation.

yosys -import

set libs [split $::env(LOGIC_LIBS)]
set seq_lib $::env(LOGIC_SEQ_LIB)
set out $::env(LOGIC_OUT)
set dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}

# Read the cells as black boxes and the modulator
foreach lib $libs {
    read_liberty -lib $lib
}
read_slang rtl/es_mash.sv --top es_mash

# Synthesise and map the flip-flops, then the logic
synth -top es_mash -flatten
set dfflibmap_args [list -liberty $seq_lib]
foreach cell $dont_use {
    lappend dfflibmap_args -dont_use $cell
}
dfflibmap {*}$dfflibmap_args
opt -undriven

set abc_args [list -D $::env(LOGIC_PERIOD_PS)]
foreach lib $libs {
    lappend abc_args -liberty $lib
}
foreach cell $dont_use {
    lappend abc_args -dont_use $cell
}
abc {*}$abc_args

# Tie constants to cells and clean up
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_L H -locell TIELOx1_ASAP7_75t_L L
opt_clean -purge
check -assert

# Report and write the netlist
set stat_args {}
foreach lib $libs {
    lappend stat_args -liberty $lib
}
tee -o $out/synth_stat.txt stat {*}$stat_args
write_verilog -noattr -noexpr -nohex -nodec $out/es_mash_netlist.v

# Write a simulation copy with the cells modelled from their Liberty functions
design -reset
foreach lib $libs {
    read_liberty -ignore_miss_func $lib
}
read_verilog $out/es_mash_netlist.v
hierarchy -top es_mash
write_verilog -noattr $out/es_mash_sim.v
