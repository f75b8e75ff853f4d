# es_mmd tap run: timestep too small at ff, -40 C

**Symptom.** The divider bench's tap run (benches/div/fmax.sh, 5.5 GHz, the modulus sequence after the run at 14
alone) at ff, 0.735 V, -40 C with a 4.5 ps maximum step (40 a cycle) stopped at 8.4 ns with "timestep too small",
trouble with node xck1.n_m0_d, the bench's first kit clock inverter. The run at 14 alone, the same deck up to
the first p change, ran through, and tt and ss ran through at the same step. At 4 ps the sequence stopped at
80 ns, under gear at 4.5 ps at 11.9 ns; with 1 kOhm between the clock source and that inverter it stopped at
0.06 ns at 4.5 ps and ran through at 4 ps.

**Cause.** Not isolated. As in the oscillator bench's stop at 5 ps (failure note "Oscillator bench: a 5 ps step
stops band 15 at ff, -40 C"), the stop follows the step sequence, which the p sources' breakpoints change,
rather than one setting; the divider's own nodes are not involved.

**Fix.** The tap run uses a 2 ps maximum step (91 a cycle at 5.5 GHz). The divider's highest-input runs keep 40
steps a cycle, 1.3 to 1.5 ps at their 12 to 19 GHz.

**Shown by.** The same sequence deck at ff, -40 C ran through at 3 ps (126 s CPU) and at 2 ps (165 s), with the
tap's place within 0.0003 of a cycle between them (0.3738 to 0.6189 at 2 ps).
