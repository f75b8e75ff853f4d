# Loop: the model's phase step started with a frequency step

**Symptom.** In the loop bench at tt, the model run from the transistor run's codes and preset (band 7, trim 0,
vctrl and C1 node at 0.2985 V) ran away to -85 ps instead of settling, and its agreement with the transistor run
came out at 243 %.

**Cause.** The model's tuning table, from the characterisation of the oscillator alone, puts 5 GHz in band 7 at
0.3054 V, 6.9 mV above the vctrl at which the whole transistor loop runs at 5 GHz. Started at the transistor
preset, the model's ring ran some 19 MHz fast, so it saw a frequency step on top of the phase step.

**Fix.** The bench starts the model at its own lock vctrl for the same band and trim (es_model linear), so that
both runs start in frequency lock and see the same 60 ps phase step. It still runs the model from the transistor
preset and prints that agreement (agreement_at_preset_pct) and the offset (model_vctrl_offset_mv) beside it.

**Shown by.** The same run at tt then gave 30.2 %. That still misses the 20 % row: the transistor run crosses
zero after cycle 11 and reaches -16 ps at cycle 20, while the model crosses after cycle 14 and reaches -7 ps.
