# lf and refstop benches: no operating point at ff, -40 C

**Symptom.** At ff (0.735 V, -40 C, R and C x0.8) both the lf bench and the refstop bench stopped
before the first time step: gmin stepping, source stepping and the transient operating point all
failed, with the trouble node inside a kit BUFx2_ASAP7_75t_L input (the pre buffer in lf, the ref
buffer in refstop). Both scripts exited with status 1. The same decks ran at tt, 25 C and ss, 125 C.
The pump bench (operating points only) ran at ff, -40 C.

**Cause.** Not yet isolated. Cold ff leaves the off devices leaking very little, so the floating stack
nodes of the kit buffers and of the disabled filter and pump are nearly undefined at DC.

**Fix.** Not yet found. `.option rshunt=1e11` added to the ff decks did not help. The next things to
try are a `.nodeset` of vctrl, the C1 node and the buffer outputs, or starting the transient with
uic and supplies ramped from 0 V.

**Shown by.** Not yet shown. Both benches have no ff, -40 C figures.
