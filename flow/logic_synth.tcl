# Control logic synthesis to the ASAP7 cells
# Run as `yosys -c flow/logic_synth.tcl` with LOGIC_LIBS, LOGIC_SEQ_LIB, LOGIC_OUT and LOGIC_PERIOD_PS set.
# It writes the es_ctrl netlist; flow/logic_sim_model.tcl models its cells for simulation.

yosys -import

set libs [split $::env(LOGIC_LIBS)]
set seq_lib $::env(LOGIC_SEQ_LIB)
set out $::env(LOGIC_OUT)
set dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}

# Read the cells as black boxes and every logic source but the d_cosim wrapper
foreach lib $libs {
    read_liberty -lib $lib
}
set sources [list rtl/es_regs_pkg.sv]
foreach file [lsort [glob rtl/*.sv]] {
    if {$file ne "rtl/es_regs_pkg.sv" && $file ne "rtl/es_mash_cosim.sv"} {
        lappend sources $file
    }
}
read_slang {*}$sources --top es_ctrl

# Synthesise and map the flip-flops, then the logic
synth -top es_ctrl -flatten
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
write_verilog -noattr -noexpr -nohex -nodec $out/es_ctrl_netlist.v

