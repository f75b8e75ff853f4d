# Benches: longer step limits stop the filter and settling runs

**Symptom.** To shorten the sign-off, the step limits of three runs that hold no oscillator were raised. Each
stopped with "timestep too small":
- lf bench (1.2 us, 10 ps limit, 437 s at tt): with trap or gear at a 20 or 50 ps limit, at the kit buffer on
  the precharge input (node xbp.n_m0_g), at 10 ns with trap and at 350 ns with gear.
- loop bench's settling run (PFD, pump, bias and filter in transistors, oscillator and dividers fitted, 407 ns
  at a 4 ps limit, 234 to 270 s at tt): at a 10 or 20 ps limit, at 8.09 ns, the first PFD edge after the
  release, after singular-matrix warnings at the pump's icp node.

**Cause.** Not established. In both runs the step that fails is the first fast edge that a kit buffer or the
PFD makes after a long quiet stretch. A likely reason, not tested, is that ngspice reaches that edge with a
long step and its Newton iterations do not recover at the floating stack nodes of the off devices, the same
nodes that needed rshunt for an operating point at ff, -40 C.

**Fix.** None: both runs keep their limits (10 ps and 4 ps). The time went instead into the band runs: the
vco bench on the seven levels its rows read, the loop bench's characterisation on the same seven levels with
the chosen band refined, and the loop bench's tolerances on every band run.
