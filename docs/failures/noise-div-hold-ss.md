# Noise view: the divider's hold deck needs source stepping at ss

**Symptom.** The divider's hold deck at ss, 125 C took 32.6 s of CPU (10 s at tt). Every operating point, the
first point of each sweep and each noise analysis failed gmin stepping and needed source stepping, 4 to 5 s each.

**Cause.** With the clock held high, the precharged nodes of both divider cells float and the solver has no start
for them; rshunt at 1 GOhm was too weak and 100 MOhm made every stepping method fail.

**Fix.** The deck sets rshunt to 10 MOhm (35 nA at the held nodes, against tens of microamperes in the held
stages), reads the supply from the source instead of an operating point, and sweeps more coarsely.

**Shown by.** The deck at ss then took 10.2 s of CPU and held mb at 0.3325 V, half the supply.
