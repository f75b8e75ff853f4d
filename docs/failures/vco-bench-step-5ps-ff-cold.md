# Oscillator bench: a 5 ps step stops band 15 at ff, -40 C

**Symptom.** To shorten the vco bench, its band runs were given a 5 ps maximum step in place of 3 ps, on the
five-level staircase. On band 8 at tt, 25 C that moved the frequency by -0.28 % at vctrl = 0 and -0.08 % at V_mid
and cut the run's CPU time from 23.0 s to 15.4 s. A single run of band 15 at ff 0.735 V, -40 C (schematic, gear,
vntol 1e-5, abstol 1e-10 as in the band deck) stopped at 3.86 ns with "timestep too small", trouble with node
xbuf0.n_m0_s. Band 13 at the same point ran through at 5 ps.

**Cause.** Not established. The node is the inner node of the kit buffer that holds band bit 0, whose input never
moves, so its devices sit at zero drain-source voltage while the ring's edges couple in. The stop depends on the
step sequence rather than on one setting. With `.option rshunt=1e9` the run stopped at 1.62 ns at xbuf1.n_m0_s,
with itl4=50 at 3.86 ns again, with vntol 1e-6 alone at 1.62 ns and with abstol 1e-12 alone at 3.86 ns. With both
tolerances at ngspice's defaults it ran through in 18.1 s, but the same tolerances took band 8 at tt from 15.4 to
19.5 s at 5 ps, and from 23.7 to 29.1 s at the characterisation's 3 ps on its seven levels.

**Fix.** The vco bench runs its bands at a 4 ps step with the band deck's tolerances unchanged. At ff, -40 C band
15 ran in 23.6 s against 27.0 s at 3 ps and band 13 in 20.7 s, and at tt, 25 C band 8 in 19.5 s against 23.0 s, its
frequency -0.14 % at vctrl = 0 and -0.04 % at V_mid from 3 ps (single band runs of the schematic). The model
bench's characterisation runs at 4 ps too; the loop bench's stays at 3 ps, where the model's lock point must match
the transistor run's.

**Shown by.** The clean-clone CI run of 6e4e445 ran every band at 4 ps at all six points of the vco bench and
at the model bench's three corners with no stop.
