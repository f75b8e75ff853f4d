# es_lf: buffer feedback taken before the output switch

**Symptom.** With the step resistor between the buffer output and its feedback input (feedback taken
before the C1 switch), the lf bench deck at ss, 125 C gave a settling error of 18.6 mV at the count
window, against 5.2 mV with the feedback on C1 (schematic, the deck run alone on that netlist).
Making the output devices 40 nm long moved it to 18.4 mV.

**Cause.** The C1 switch (16-fin transmission gate) measures 0.6 kOhm at ss and V_lo. Outside the loop
it forms a divider with the output's 1 / Gm, so the current into C1 is Gm / (1 + Gm R_sw) times the
error: the waveform showed the output 34 mV nearer its level than C1, and the time constant grew
from 29 to 43 ns.

**Fix.** The feedback stays on C1, with R_step between C1 and the feedback input. The step current is
sourced into one end and sunk at the other, so neither the switches nor the mid-level divider carry
it.

**Shown by.** The same deck with that connection gave 6.4 mV at ss, which the note on the tails'
headroom follows.
