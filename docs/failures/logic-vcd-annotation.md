# MASH power: simulated activity not applied

**Symptom.** flow/logic_power.sh reported the same 0.022873 mW at 250 MHz for nfrac = 0 and for
nfrac = 2^23, although the accumulators toggle every cycle in the second case. OpenSTA's
`report_activity_annotation` showed 40 annotated pins (the ports) and 1561 unannotated ones.

**Cause.** OpenSTA's `read_vcd` annotates cell pins by hierarchical pin name (instance/pin), so it needs
a VCD that contains each cell instance with its ports. The VCD came first from the RTL and then from
the netlist's nets only (`$dumpvars(1, ...)`), and neither holds cell pins. The unannotated pins
fell back to propagated activity, which is zero through the register feedback.

**Fix.** The synthesis script writes a simulation copy of the netlist whose cells are modelled from
their Liberty functions. The activity run simulates that copy and dumps every level. The script now
fails when any pin is left unannotated.

**Shown by.** flow/logic_power.sh 250e6 0 DIR 0 20 and 250e6 0 DIR 8388608 19: 1601 pins
annotated from the VCD or the input settings, 0 unannotated. The two cases then give 0.029576 mW and
0.039645 mW.
