# es_vco: band 0 stops inside the lock window at ss

**Symptom.** The vco bench at ss, 0.665 V stopped at both temperatures, so it printed no figure at ss
(`signoff sim signoff/euphony.toml vco --corner ss`). Run alone, benches/vco/osc.sh showed band 0 with no
oscillation at V_hi (0.4575 V) and at vctrl = vdd at 125 C, and band 0 with none at V_mid (0.3325 V) at -40 C,
where 8 of the 16 bands also stopped at vctrl = vdd.

**Cause.** Not confirmed by a run yet. In band 0 all 15 fin groups load the ring, and at the slow corner and
low supply, with the PMOS loads nearly off in the upper part of the window, the stage's small-signal gain is
expected to fall below what the ring needs; no run has measured that gain.

**Fix.** Not found yet. A stronger composite load restored oscillation at vctrl = vdd at ss, -40 C in an
earlier trial, but cost the band overlap at ff, -40 C, so the cell's balance between gain and tuning range has
to be revisited at all six corner and temperature points together. The rows osc_low, osc_high, osc_overlap,
div_margin and osc_rails stand in the open items with this reason.
