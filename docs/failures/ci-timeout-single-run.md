# The single run overran CI

**Symptom.** The project's CI run of 0f8e100, a change to documents alone, stopped at CI's 7200 s inside the single
wire load's sign-off (make exited on the signal, Error 143). Its pump bench at ff had not finished after its
30 minutes, so static_phase_error had no value there. The CI run of 1bb62e2, with the same benches, had passed in
4006 s, and the pump bench at ff alone, run here on 0f8e100 with `signoff sim`, took 11.9 minutes of wall time and
17.9 CPU-minutes.

**Cause.** One wire load's make check needed some 385 to 424 CPU-minutes, on a machine that CI shares: at 4000 s on
8 cores it had under a factor of two in hand, and the CI run of 0f8e100 had less than that. About a quarter of the
cost (some 110 CPU-minutes) was the faults check, whose patched copies reran the whole pump, model and flow benches
at every corner, and the pump and refstop benches each derived the logic's codes again.

**Fix.** Each fault moved to the shortest bench that sees its slip: the pump's slip to the idle bench (cp_idle, the
enabled pump's current into vctrl with no pulse), the band bits to the bands bench (band_carry, the model's step from
band 7 to band 8) and the layout's constraint to the synth bench (synth_setup, the synthesised netlist timed before
layout). The pump and refstop benches derive the logic's codes once a corner and run, and every bench prints its CPU
time against its allocation. The CPU bound itself stays open (open item ci_time).
