# es_pfd: transient crawls with the default tolerances

**Symptom.** A 20 ns run of the detector alone (tt, 25 C, ref and fb through kit buffers) advanced only
0.39 ns in 2 minutes. Every node was static and moved by microvolts, at femtosecond steps. The
refstop bench crawled the same way at 20 ps.

**Cause.** The internal nodes of off stacks (`uyx`, `dyx`, `ua1`, `da1`) are held only by leakage and
0.15 fF, and the default abstol and chgtol make the step control chase their noise.

**Fix.** The benches set `.option abstol=1e-10 chgtol=1e-15` (an rshunt of 1 GOhm also works but
leaks 0.35 nA at mid-rail, which the drift figures would see). A deck that includes these blocks
needs the same options.

**Shown by.** The same run finished 20 ns in 19 s. The refstop bench then ran at 230 ns.
