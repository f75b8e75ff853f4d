# Gate bench found no operating point at ss -40 C

**Symptom.** benches/gate_dev/gate_ss_cold.sp (ss 0.665 V, -40 C) stopped before the first time step: gmin
stepping, source stepping and the transient operating point all failed ("Transient op failed, timestep too
small"). The deck's stop-time check caught it and the deck exited with status 1. The same bench ran at tt 25 C,
ss 125 C and ff -40 C.

**Cause.** The kit cell BUFx2_ASAP7_75t_L alone, with its input at 0 V, has no operating point that ngspice
finds at ss -40 C (0.665 V and 0.70 V both fail; at ss 0 C and 25 C, at tt -40 C and at ff -40 C it converges,
and with its input at vdd it converges). At ss -40 C the off devices leak so little that some nodes are close to
floating. A `.nodeset` of the buffer output was enough for the buffer alone but not for the whole bench, and
larger gmin or more stepping did not help. es_clkgate and es_outbuf themselves converged at ss -40 C with static
inputs.

**Fix.** benches/gate_dev/gate_ss_cold.sp sets `.option rshunt=1e11` (100 GOhm from every node to ground, 7 pA a
node at vdd), the weakest shunt that converged; 1e12 did not. The option was first put in the shared bench body,
where gate_tt.sp gave the same figures with and without it (89.16 ps low, 92.58 ps high), but gate_ff_hot.sp (ff
0.735 V, 125 C) then stalled near 5.1 ns with a collapsing time step, and ran 5.6 ns in 18 s without it. So only
the ss -40 C deck sets it. Any deck that holds the kit buffers at ss -40 C with an input low (the control
buffers of es_pll) may need the same option there.

**Shown by.** benches/gate_dev/gate_ss_cold.sp with the option runs to its stop time and prints every figure;
the figures are in the block report.

The development decks later became the buffer bench, which drives the gate from the ring and starts every run
from `uic`, so it needs no operating point. It runs at the three sign-off corners, not at ss -40 C.
