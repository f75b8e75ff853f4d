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

**Tried again.** At tt, 25 C, on the linear ring's design (single runs of the decks of the clean-clone CI run of
f68d044, schematic): the settling run with rshunt = 1 GOhm still stopped at 6.04 ns with a 10 or 20 ps limit,
and with trap at 6 or 8 ps; gear ran it whole at a 10 ps limit in 116 s of CPU against 240 s, but its end error
read 3.43 ps (3.48 ps with gear at 4 ps) against 4.24 ps with trap at 4 ps and 4.04 ps with trap at 2 ps, so gear
moves the static phase error by about 0.7 ps whatever its step, and the run keeps trap at 4 ps. The lf deck with
gear at 20 ps stopped at 350 ns, and the refstop deck with gear at 10 ps at its first edge. KLU alone took the lf
run from 243 s to 226 s and the refstop run from 141 s to 131 s, too little to change the decks for.

**Since.** A limit raised alone stops the run at the first fast edge, but points written into each control
source's PWL after its edge (every 5 or 10 ps for 0.3 ns) keep the steps short while the buffers switch, and
let the limit rise elsewhere. The precharge deck of the characterisation now runs at a 100 ps limit, with pre_tau_s
within 3e-5 of the 10 ps limit at tt, ss and ff, in 6 to 8 s of CPU against 45 s. The lf bench runs at 100 ps, with
every level and settling error within 0.1 uV and the release drift within 3 uV of gear at 20 ps, in 28 to 33 s
against 136 to 144 s (single decks of the clean-clone CI run of 6e4e445, schematic). The settling run did not
gain: with points every 4 ps from 0.2 ns before to 0.4 ns after each reference edge and a 20 ps limit it took
220 s against 227 s, since its step is held short by more than the limit, and its end error moved by 0.27 ps at
tt. It keeps trap at 4 ps.
