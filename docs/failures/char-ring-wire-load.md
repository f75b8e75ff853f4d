# Characterisation: the band deck's ring ran 0.2 % fast

**Symptom.** The loop bench at tt (schematic, band 7, trim 0) found the characterisation's ring some 12 MHz
(0.2 %) faster than the whole loop's ring at the same mean vctrl: the long open-loop run of es_pll at
0.2987 V gave 5.0000 GHz, the band deck's table about 5.012 GHz there. The model therefore locked 4 to 7 mV
higher on the curve, where the tuning is flatter, and its phase step ran slow against the transistor run
(model agreement 33 to 36 % at tt).

**Looked at.** The integration step and method first: band 7 at tt with gear at 1, 2 and 3 ps and trap at 1,
2 and 4 ps agree within 0.02 % near the lock point (4.9650 to 4.9656 GHz at 0.319 V) and within 0.16 % at
V_hi, so the step is not the cause. An added 0.9 pF on vctrl had moved 0.2 MHz only (failure note "Loop: the
model's phase step at tt too slow"). The band deck and es_pll were then compared net by net.

**Cause.** es_pll carries short-net estimates of 0.15 fF times the wire factor on the ring's outputs ckp and
ckn and on the gate's output ckg; the band deck (benches/vco/osc_band.sp) had the long-net estimates but not
these three. On the ring's own nodes they slow it by 0.19 % (band 7 at 0.319 V: 4.9650 GHz without,
4.9562 GHz with them).

**Fix.** The band deck carries the same three capacitors, so the vco bench, the model bench and the loop
bench's characterisation load the ring as es_pll does, and the wire factor scales them in the doubled run too.

**Shown by.** The clean-clone CI run of 4d5cc11: the loop bench's model locked 3.2 mV above the transistor
preset at tt, where it had been 6.8 to 7.0 mV, and the vco bench at ss, -40 C found band 1 stopped at V_hi
(0.462 V), inside the window, and gave no window figure there. Band 1 was rerun by hand at that point: without the
three capacitors it reads 2.63 GHz at V_hi, with them it stops, with the tighter tolerances or without. The ring
at ss, -40 C has that little margin (failure note "es_vco: band 0 stops inside the lock window at ss"); the rows
stand open for the ring redesign.
