# Flow: presetn without an input delay

**Symptom.** The first run of the ORFS flow on es_ctrl (make finish with the first constraint file, 2 cores)
routed with no violation and met setup and hold at both corners, but the timing read-out of its final layout
gave constraint_problems 1: OpenSTA's check_setup said "There is 1 input port missing set_input_delay",
presetn. es_flow_figures refuses such a read-out, so the flow bench would have failed.

**Cause.** The constraint file cut every path from presetn with a false path and gave the port no clock, so
check_setup counted it as an input without an input delay.

**Fix.** presetn comes with the bus: it now has an input delay of 0 against pclk ahead of its false path.

**Shown by.** The flow bench (`signoff sim signoff/euphony.toml flow`), whose read-out gave constraint_problems 0.
