# es_vco_v2i: the first split tuning compressed at V_lo

**Symptom.** In the first sizing of the split loads (tuned device 24 fins with 1.6 kOhm, tuning diode of four
such devices with 400 ohm, leg sink and copy 128 fins), the tuned part of a load's current fell by 5.1 uA per
40 mV of vctrl at 0.2 V and by 7.8 uA at 0.5 V at tt: the local gain would have spread by 1.5 times across the
window (DC sweep of es_vco_v2i into the six loads with their drains held at 0.31 V, schematic; the deck was not
kept).

**Cause.** At four loads' scale the diode carries 370 uA at 0.2 V, and its 400 ohm took vbp down to 0.127 V. The
copy Nca, whose drain is vbp, left saturation there and gave less than its leg.

**Fix.** The tuned devices' degeneration is 800 ohm and the diode's 200 ohm, and the sink and copy are 192 fins
with 200 ohm each. vbp then stays at 0.19 V or more at 0.2 V at every corner, and the steps run 8.5 to 7.7 uA.
r_tune (1.3 kOhm) and r_centre (9.8 kOhm) were then set so that the load current lies within 0.7 % (tt), 2.2 %
(ss, 125 C) and 0.3 % (ff, -40 C) of the landed single-diode stage from 0.2 to 0.52 V.

**Shown by.** The same DC sweep. On the final sizing the model bench counted gains within 0.997 to 1.011 (tt),
0.944 to 1.040 (ss) and 1.003 to 1.046 (ff) of the local gain at the lock points (`signoff sim
signoff/euphony.toml model --corner X`, schematic), and the oscillator bench met every row at the six corner and
temperature points.
