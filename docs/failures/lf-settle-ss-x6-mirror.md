# es_lf: x6 output mirror still short of the settling limit at ss

**Symptom.** With 16-fin input devices and a x6 output mirror (24-fin, 40 nm), the lf bench deck at ss,
125 C gave a settling error of 1.11 mV against 1 mV (schematic, the deck run alone on that netlist).

**Cause.** The V_mid precharge starts 284 mV above its level, where the idle filter rests. It slewed
at about 5 mV/ns for 40 ns and then settled with a time constant of 19 ns.

**Fix.** The output mirror is x8 (32 fins). x10 gave 0.012 mV at 95 uW; x8 is enough.

**Shown by.** The lf bench at ss gave lf_settle_mv = 0.0897 (schematic, run alone).
