# Refstop: no operating point at ff, -40 C from the detector's undefined state

**Symptom.** The refstop bench at ff (0.735 V, -40 C, band 3, trim 3) stopped before its first step: dynamic
and true gmin stepping and source stepping failed, every node went to nan, and ngspice named the ref buffer's
input (xbr.n_m0_g) as the trouble node. Source stepping alone failed too; 100 MOhm on every node with source
stepping alone converged, to the metastable point below. The deck ran at tt and ss.

**Cause.** es_pfd at t = 0: ref, fb and rst are low, so neither arm fires and each output latch (output
inverter and its weak keeper) may hold either state, while both high is undone by the reset loop. The DC
problem has several solutions and a metastable one between them. At tt the operating point came only from
source stepping, after both gmin methods failed, and was that metastable point: up = dn = 0.365 V, rs 0.34 V.
The kit buffers are not the cause: the thirteen buffers alone, and the whole deck with up and dn held by
sources in place of the detector, converged at ff, -40 C by dynamic gmin stepping, the first method tried
(single op runs).

**Fix.** The deck starts the detector idle, as after a reset: `.ic v(up)=0 v(dn)=0`, held during the operating
point and released at t = 0, where the state holds (up 31 nV after release at ff). The circuit is unchanged.

**Shown by.** refstop bench, single runs (schematic). ff: dynamic gmin stepping converges; C1 moves 7.13 mV before
en falls and 14.06 mV settled, held frequency 0.60 % high. tt: 3.119 and 8.450 mV, equal to five digits to the
same deck without the .ic. ss (deck alone at trim 4): 1.71 and 6.16 mV, as before. Without the 1 GOhm shunt the
deck also converges at tt and ff, and the C1 and vctrl figures move by less than 0.05 mV (C1's by less than
0.02 mV).
