# es_lf: transient stalls at the precharge enable edge

**Symptom.** The lf bench (tt, 25 C) stopped with "timestep too small" 15 to 90 ps after pre rose,
first at the precharge buffer's input and later at the bias core; with `.ic` on vctrl and the C1 node
it crawled at femtosecond steps instead. The filter alone with a 200 ps pre edge ran.

**Cause.** A fast enable edge into the 16-fin output switches, while vctrl and the C1 node were held
only by capacitors and off devices, left the solver with nodes that moved by microvolts and
failed its truncation test. The `.ic` on a node that only capacitors hold made it worse.

**Fix.** The enable gates (`No1` to `No8`) use l = 80n, so the enable edge is about 100 ps; the bench
starts from the operating point instead of `.ic`, limits the step to 10 ps and sets abstol = 1e-10 and
chgtol = 1e-15.

**Shown by.** The lf bench at tt ran to its 1.2 us stop time with every figure printed
(lf_settle_mv = 0.33).
