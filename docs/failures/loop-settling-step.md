# Loop: the settling run stopped at a 10 ps step limit

**Symptom.** The settling run at tt stopped with "timestep too small" near 1 to 6 ns, first at the reference
input node, with a maximum step of 10 ps.

**Cause.** The reference enters through 1 kOhm into the kit buffer's input, a node with a time constant under a
picosecond, and the XSPICE devices of the run lower the truncation tolerance. The pump and PFD also need
abstol 1e-10 and chgtol 1e-15 to keep off-stack nodes from stalling the step control.

**Fix.** Both loop runs use a 4 ps maximum step with those tolerances and KLU.

**Shown by.** A 200 ns settling test at tt then ran to the end in 296 s, and the loop bench's 100-cycle settling
run at tt in 385 s.
