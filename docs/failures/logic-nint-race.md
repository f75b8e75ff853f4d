# MASH testbench: nint changed on the clock edge

**Symptom.** The testbench passed on the RTL but failed one case (`nint_step`, p = 17 where 20 was due)
on the synthesised netlist with cell models from the Liberty functions (tests/rtl/run_mash.sh with
the netlist that flow/logic_power.sh writes).

**Cause.** The testbench set nint_fb and raised fdiv in the same time step. The RTL's single continuous
assignment happened to settle before the flip-flops sampled, while the netlist's gate chain did not, so
the netlist sampled the old nint. The race is in the testbench and has no counterpart in hardware.

**Fix.** The testbench changes every input a quarter period after the falling edge of fdiv, never in the
time step of a rising edge.

**Shown by.** tests/rtl/run_mash.sh on rtl/es_mash.sv and on the netlist: 62 passed,
0 failed on each (64 with the ramp cases).
