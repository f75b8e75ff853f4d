# es_mmd: no DC operating point

**Symptom.** The first es_mmd transient (tt, 25 C, 5 GHz, modulus 20) stopped before it began: "Transient op
failed, timestep too small", after gmin and source stepping failed. Each cell alone found its operating
point; the chain of four did not.

**Cause.** TSPC nodes float in one clock phase. With ck held, the floating outputs of one cell set the clock of the
next at a level between the rails, and the chain has no well-defined DC state to converge to.

**Fix.** The divider benches start the transient with uic (all nodes from 0 V, supplies applied at once); the
chain settles within one division cycle and the checks skip the first two fdiv edges. A deck that holds
es_mmd must start it the same way, or give its nodes initial conditions.
