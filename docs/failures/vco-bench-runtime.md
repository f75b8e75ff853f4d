# es_vco: the osc sweep is far over its CPU budget in the low bands

**Symptom.** The osc bench (benches/vco/osc.sh) at tt, 25 C ran band 15 in 29 s, but band 0 needed 201 s of
CPU for the first 3.2 ns of its 6.4 ns, at about 60 ms a time step. The ring alone with ideal band lines
runs a 6.6 ns sweep in about 11 s at about 3 ms a step. At that rate the 16-band sweep needs well over the
4 CPU-minutes that the bench may take at one corner. So the full sweep was not completed at any corner.

**Cause.** Not found. The cost grows with the number of fin groups that are on, and appears only when the band
lines come from the transistor decoder through the kit buffers. The ring alone and band 15 (no group on) are
fast. A 40 fF capacitor on each band line made it slower (timed out at 300 s), so the band lines' impedance
is not the cause. Trap integration at a 2 ps maximum step was used in every run.

**Fix.** None yet. The next checks are the decoder's stack nodes (0.15 fF wire load behind 1-fin devices) and
the kit buffers' parasitic networks under trap integration.
