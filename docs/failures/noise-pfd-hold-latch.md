# Noise view: the PFD's firing node has no threshold to hold

**Symptom.** A .noise deck of es_pfd with the reference swept through its kit buffer (tt, 25 C, the pump as load)
found ya at 0.352 V and up at 0.365 V on both sweep directions, a state between the rails that the detector never
holds, and took 92 s of CPU. With ya forced instead, the operating point failed with NaN after 22 s.

**Cause.** The keeper pair on ya is driven by up, so ya and up form a latch: at the firing threshold the loop
gain exceeds one and the DC solution is the latch's metastable point. The fb side and the reset chain hold
further latches that a DC solution may leave anywhere.

**Fix.** The input-stage deck holds up and dn low, as they are before the edge, which opens the keeper's loop and
leaves ya a ratioed node with a finite gain; the output inverter is held in a second deck with ya forced. Both
are held at 1 mV, not 0 V: at 0 V the output devices' thermal nodes left the matrix singular. The reference is
held directly at the firing stack's input, because through the kit buffer a gain near 100 made the hold depend on
10 uV of input.

**Shown by.** The two hold decks at tt held ya at 0.3500 V and up at 0.3500 V in 2.1 and 6.4 s of CPU.
