# STATUS read after reset disagreed with the register map

**Symptom.** The first run of the es_ctrl reset test (tests/rtl/run_ctrl.sh tb_es_ctrl_reset) failed one case:
STATUS read 0x00008000 after reset, where the map gave 0.

**Cause.** The sequencer holds band 8 in RESET and BIAS, so that the oscillator starts mid-range, while the map
declared STATUS.BAND with reset value 0. The status synchronisers also reset to 0, so STATUS read band 0 for
three pclk cycles and band 8 after that.

**Fix.** STATUS.BAND's reset value in rtl/es_regs.map is 8, and the status synchronisers and filter reset to
the map's STATUS reset value, so the register reads the same before and after the first crossing.

**Shown by.** tests/rtl/run_ctrl.sh tb_es_ctrl_reset: 25 passed, 0 failed, reset_unknowns = 0,
on the RTL and on the synthesised netlist (build/logic_power/es_ctrl_sim.v).
