# Loop: the pump started with its replica gate charged off its operating point

**Symptom.** In both lock runs at tt, the phase error dived from +50 to -30 ps by cycle 9 after the release and
crept back with the R C1 time constant, where a linear loop with the bench's own figures gives one zero crossing
at cycle 14 and an 8 ps undershoot. The pump sank a false 3.4 fC a cycle for some 32 ns.

**Cause.** The runs used `tran ... uic` with a start set that left out vdd and the sources. Under uic every node
without an initial condition starts at 0 V, supplies included, so Cpbu (pbu to vdd, 1 pF) started with 0.378 V
across it. When vdd came up, pbu rose to 1.078 V, Nup turned off, dum, sp and sn collapsed, and the replica
amplifier slewed pbu back at about 7 uA into 1 pF.

**Fix.** The start set now holds every node of the operating point of the reference buffer, control buffers,
PFD, pump, bias and filter, vdd and the source nodes included, solved with vctrl at the preset and the pump at the
run's own trim. The testbench sets the band, gate and modulator sources that the operating point lacks. Only the
ring and the divider start from uic. The bench fails unless, at the release, dum is within 2 mV of vctrl and pbu
within 2 mV of its operating point, and prints both differences.

**Shown by.** A 10 ns start of the settling testbench at tt held pbu at 0.3763 V (operating point 0.3762 V) from
the first step, where the old start set put it at 1.076 V. In the loop bench at tt (schematic, band 7, trim 0,
preset 0.2984 V), the transistor run started at the release with dum 1.40 mV above vctrl and pbu 0.03 mV from its
operating point, and the settling run with 1.26 and 0.03 mV. Of the 1.40 mV, 1.46 mV is the dummy follower's own
offset at the operating point at this vctrl. The phase error then fell from 60.3 ps through a single zero
crossing at cycle 11.
