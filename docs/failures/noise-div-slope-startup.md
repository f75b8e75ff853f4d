# Noise view: the divider's slope run saw only its start-up edges at ss

**Symptom.** A 1.2 ns run of es_mmd at modulus 8 and 5 GHz (ss, 125 C) gave fdiv edges only in the first 500 ps,
while the cells left their start state; the mb falling edge read as 106 ps from 90 to 10 %. At tt the first edge
of the steady cycle came after 3 ns, and 3.6 ns of run took 21 s of CPU.

**Cause.** The divider has no reset and counts from any state, so the chain needs one or two whole cycles before
its modulus signal reaches the first cell.

**Fix.** The slope deck runs the first cell alone with its modulus input held high through a kit buffer, so that
fdiv rises every two clock cycles, and the second cell as its clock load, as in es_mmd. The edge is measured after
500 ps.

**Shown by.** At tt the edges matched those of the whole divider (mb falling at 41.0 against 41.4 mV/ps, fdiv rising
at 26.6 against 26.7 mV/ps) in 3.3 s of CPU; at ss the deck ran in 4.2 s.
