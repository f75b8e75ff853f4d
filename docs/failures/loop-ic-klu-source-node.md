# Loop: KLU refused an initial condition on a source node

**Symptom.** The first open-loop run with the full start set stopped at once with "doAnalyses: out of memory",
after KLU's warning that the element needed for an .ic does not exist in the matrix.

**Cause.** The start set gave initial conditions to the modulator's reset and level nodes (mrsts, lows, highs),
which only a voltage source and the inputs of an XSPICE bridge touch. Such a node has no diagonal entry in the
matrix, and KLU cannot add one.

**Fix.** Those three nodes stay out of the start set. Their sources set them at the first step, and only the
modulator's inputs see them. Every node that a resistor or a transistor touches stays in.

**Shown by.** The same deck then ran at tt.
