# Both wire loads side by side in make check

**Symptom.** The clean-clone .ci/run of 9deb12e ran `signoff run` at one and at two times the wire loads side by
side (make -j2). The rows alone took 83 and 86 minutes, the doubled run's vco bench passed its 60-minute time-out at
three points and the buffer bench its 20 minutes at tt, and the faults checks were still running at 92 minutes,
past what CI's 120 minutes leave. Three faults of its own voided it too: the flow bench stopped at the floorplan in
both runs ("No rule to make target 2_1_floorplan.sdc"), and band 10 at ff, −40 °C stopped on a step too small at
1.38 ns in the vco and model benches of the single run.

**Cause.** The two runs need some 700 CPU-minutes on 8 cores. The flow's make inherited the calling make's
MAKEFLAGS with its job server and ran its floorplan rules in parallel, which race. Band 10's deck at a 4 ps step
met the new precharge levels of es_lf's two-diode mid level on a path where ngspice's step collapsed.

**Fix.** The doubled run left CI for a make target of its own (open item wires2) until the single run's CPU falls.
flow/flow.sh unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before the flow (its floorplan then passed under
make -j2). A band deck that stops on a step too small runs once more at a step 1 ps shorter (band 10 at ff there:
47 s on 3 ps). The clean-clone .ci/run of f1aac7d then ended in SIGNOFF PASS.
