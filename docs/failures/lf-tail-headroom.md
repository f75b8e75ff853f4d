# es_lf: buffer tails starved with the input held near mid-supply

**Symptom.** With R_step between C1 and the feedback input, the lf bench deck at ss, 125 C gave a
settling error of 6.4 mV, and the levels came out at 0.83 of V_mid +- ipre R_step / 2 at tt
(schematic, the deck run alone on that netlist).

**Cause.** The inputs now stay at V_mid (0.32 to 0.35 V) whatever the level. The 4-fin input devices
in moderate inversion took about 0.27 V of it, so the NMOS tail node sat at 0.066 V and the PMOS tail
0.08 V below vdd: both tails in the linear region, a loop gain near 5 and a low transconductance.

**Fix.** 16-fin input devices, in weak inversion, leave each tail more than 0.1 V, and 40 nm output
devices with 40 nm diodes raise the output resistance.

**Shown by.** The same deck then gave 1.1 mV at ss (see the note on the x6 mirror) and levels within
0.6 % of V_mid +- ipre R_step / 2.
