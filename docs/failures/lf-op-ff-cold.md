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

**Since.** The lf bench's log at ff, -40 C shows that source stepping did complete there: its run stopped at
the first precharge edge, 10.04 ns, with "timestep too small" at the pre buffer's input node, as trap did at tt
with a step limit above 10 ps (failure note "Benches: longer step limits stop the filter and settling runs").
With gear and trtol = 1 at a 20 ps limit the lf bench runs at all three corners (single runs, schematic): at tt
its figures equal trap's at 10 ps within 1 uV, at ss it gives the same 5.21 mV, and at ff it gives its first
figures, a settling error of 0.002 mV, V_lo 0.2345 V and V_hi 0.4996 V, above the 0.48 V limit (open item). The
refstop bench at ff is still a true operating-point failure (source stepping fails), and gear stops its
transient at tt in the first 0.11 ns, so it keeps trap.

**Refstop mended.** The refstop bench's failure came from the detector's undefined start state, not from the
buffers; its deck now starts the detector idle (failure note "Refstop: no operating point at ff, -40 C from
the detector's undefined state").
