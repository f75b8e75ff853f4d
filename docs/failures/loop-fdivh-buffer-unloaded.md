# Loop: the transistor run at ff stopped on an unloaded kit buffer

**Symptom.** On the ring of the band overlap's second attempt (failure note crossings-ff-rc-high), the loop
bench at ff, −40 °C stopped its transistor run at 41.878 ns on a time step too small. The deck rerun by hand
stopped at the same instant.

**Cause.** All node voltages of the last 1.4 ns (ngspice's write of the same deck) show one fast node: the output of
the kit buffer that stands for the logic's input on the divider's half-cycle tap. Nothing loaded it but its own
parasitics, so it overshot to 0.76 V and fell from 0.70 to 0.20 V within one 3.3 ps step, where the step control
gave out. The modulator's bridge loads fdiv with nothing either. The product's ring ran through at ff with the same
unloaded buffer; how its steps fell on that edge was not examined. Nothing else switched at that instant: the
modulator's lines held and the reference was low.

**Fix.** The loop and vco benches load the logic's kit buffers on fdiv and fdivh with the first level of the routed
logic's clock tree behind that input, which the flow bench's routed netlist gives: two BUFx16f inputs (2.44 fF each
in the kit's Liberty) and 2.05 or 0.26 fF of wire. The loop bench also puts fdiv into a kit buffer, as the vco bench
does.

**Shown by.** The same deck with the loads ran through to 89.9 ns (one run with the buffers as above, one with the
routed logic's own BUFx16f on fdivh). The loop bench then met every row at ff, tt and ss (`signoff sim` on commit
08350b9, one run each, side by side; figures in the crossings note, Attempt 2, continued).
