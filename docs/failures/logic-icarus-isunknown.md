# MASH testbench: known outputs counted as unknown

**Symptom.** The first run of the es_mash testbench in Icarus 13 (tests/rtl/tb_es_mash.sv on rtl/es_mash.sv)
reported 11 failed cases and 9821 reset unknowns, although every failing case printed known values
(y = 0, p = 20 right after reset).

**Cause.** In Icarus 13, `$isunknown` applied to a concatenation that contains a signed vector,
`$isunknown({y_fb, p_fb})`, returns 1 when every bit is 0 or 1. A two-line module with a signed 4-bit
and an unsigned 5-bit variable, both known, shows the same result. Each operand alone gives the right answer.

**Fix.** The testbench tests each output on its own (`$isunknown(y_fb) || $isunknown(p_fb)`).

**Shown by.** tests/rtl/run_mash.sh on the same RTL: 62 passed, 0 failed, 0 reset unknowns
(64 cases once the ramp cases were added).
