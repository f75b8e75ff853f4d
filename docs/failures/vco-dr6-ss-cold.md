# es_vco: band 0 stops at vctrl = vdd at ss, -40 C

**Symptom.** At ss 0.665 V, -40 C, band 0 with vctrl at vdd, the ring gave one 549 ps period after the step
and then decayed to under 0.14 V differential with no further crossings (ring transient with ideal band lines,
4.6 ns, final sizes). Band 15 keeps oscillating there (3.81 GHz), and every other corner and temperature
point that was run oscillates at both rails.

**Cause.** With the vctrl loads off, only the in2 pair (4 fins) and the active-inductor NMOS pull the outputs
up. At ss and -40 C their thresholds are highest, and band 0 puts the full fin load on each output, so the
stage gain at the oscillation frequency drops under what a three-stage ring needs.

**Fix tried.** A stronger active inductor (6 fins, 4 kOhm) kept the ring alive at ss -40 C (2.90 GHz at
vdd). But it raised band 0 at V_hi at ff -40 C to 4.71 GHz, above 4.37 GHz, and cut band 15's span at ff -40 C
to 3.9 %. Both were checked with the same ring transient. Not fixed. The next step is a vctrl-independent pull-up
that is weak at ff and strong at ss, such as a longer-channel in2 pair.
