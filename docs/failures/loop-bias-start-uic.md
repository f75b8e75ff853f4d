# Loop: the bias reference was still starting when the loop closed

**Symptom.** In the first settling run at tt (transistor PFD, pump, filter and bias, behavioural oscillator),
the phase error fell in a straight line from 38 ps to 12 ps over the first twelve reference cycles and then
overshot. The pump's icp node rose from 0.10 V to 0.30 V over the first 45 ns.

**Cause.** The run started from `uic`, so every node began at 0 V. es_bias starts through a 5 MOhm resistor
into a 50 fF gate node, which takes some 250 ns. That is within the BIAS state of the sequencer but far longer
than the bench's settling time before the loop closes.

**Fix.** The loop bench first solves an operating point of the reference buffer, control buffers, PFD, pump,
bias and filter with vctrl held, and gives those node voltages to the transistor runs as initial conditions.
The ring and the divider have no operating point, so the runs still start with `uic`.

**Shown by.** The loop bench's settling run at tt then started from the operating point (icp at 0.303 V), and its
error fell from 63 ps through one undershoot to a steady -2.9 ps with no ramp.
