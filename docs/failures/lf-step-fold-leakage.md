# es_lf: step sources leak into C1 when off

**Symptom.** With the step sourced straight into C1 and the feedback input, the lf bench at ss, 125 C
gave lf_drift_mv = 0.40 over the 195 ns after the release, against 0.17 before (schematic). vctrl
crept at 1.6 mV/us, about 36 pA into C1 + C2.

**Cause.** When a fold's feed switch opens, its diode gate rises only to about vdd - |Vth|, so the
4-fin PMOS outputs stay slightly on. They now face C1 and the feedback node instead of the old
divider.

**Fix.** A minimum PMOS on each fold gate (Npua, Npub) pulls it to vdd while its level is not chosen.

**Shown by.** The lf bench at ss gave lf_drift_mv = 0.21 (0.6 mV/us).
