# Loop: no operating point at ff, -40 C

**Symptom.** The loop bench at ff, -40 C stopped at its first step: the operating point of the buffers, PFD,
pump, bias and filter failed after gmin and source stepping.

**Cause.** The kit buffer's input stage has nodes that ngspice cannot solve at this corner without a path to
ground, as met on the gate and filter benches too.

**Fix.** The operating point, which only sets the starting state of the transistor runs, is solved with
`.option rshunt=1e9`. The transient runs themselves have no shunt.

**Shown by.** The same deck then solved at ff, -40 C.
