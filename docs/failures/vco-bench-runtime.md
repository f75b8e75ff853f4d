# es_vco: the osc sweep is far over its CPU budget in the low bands

**Symptom.** The osc bench (benches/vco/osc.sh) at tt, 25 C ran band 15 in 29 s, but band 0 needed 201 s of
CPU for the first 3.2 ns of its 6.4 ns, at about 60 ms a time step. The ring alone with ideal band lines
runs a 6.6 ns sweep in about 11 s at about 3 ms a step. At that rate the 16-band sweep needs well over the
4 CPU-minutes that the bench may take at one corner. So the full sweep was not completed at any corner.

**Cause.** Not found. The cost grows with the number of fin groups that are on, and appears only when the band
lines come from the transistor decoder through the kit buffers. The ring alone and band 15 (no group on) are
fast. A 40 fF capacitor on each band line made it slower (timed out at 300 s), so the band lines' impedance
is not the cause. Trap integration at a 2 ps maximum step was used in every run.

**Fix.** The bench selects the KLU solver (`.option klu`). The cause lay in the sparse solver's time per
step, not in the number of steps.

**Shown by.** Band 0 at tt, 25 C then ran its whole sweep in 33 s (a single-band test of the same deck with KLU),
and the vco bench at tt ran all 16 bands at both temperatures, two runs at a time, in 268 s of wall time each
(`signoff sim signoff/euphony.toml vco --corner tt`).
