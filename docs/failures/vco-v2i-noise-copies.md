# es_vco_v2i: 1:1 copies alone leave the tuning stage at 56 nV/rtHz

**Symptom.** With the leg resistors a quarter of the landed values (r_tune 4.6 kOhm, r_centre 2.575 kOhm), the
legs' sinks as wide as their copies and everything else as landed, the tuning stage's noise referred to vctrl was
55.7, 69.7 and 45.8 nV/rtHz white at tt, ss and ff (benches/noise/tune.sh at 0.337, 0.33 and 0.37 V, schematic
.noise with the BSIM-CMG default noise parameters), against 76.7, 92.7 and 64.5 for the landed stage. That is
about 2.6 ps at tt and 3.0 ps at ss through the landed loop, against the 1.5 ps allocated.

**Cause.** The current gain of 4 was only part of it. At 1 MHz and tt the fixed part's copy and sink (Ncc 24.9,
Nsc 22.7 nV/rtHz), the mid-supply divider (11.4 each) and the diode with its degeneration (Rpd 13.6) still
reached all six loads through vbp. Any sink that drives the diode has only vbp, some 0.18 V, to work in, so its
noise current can't be made small next to the 217 uA/V that the loads take from vctrl.

**Fix.** Each load is split into a fixed device on vbf, filtered at 40 kHz, and a tuned device on vbp, fed 1:1
from a tuning leg at four loads' scale with degenerated sinks (failure note "es_vco_v2i: the first split tuning
compressed at V_lo").

**Shown by.** tune.sh on the split stage: 12.5, 15.5 and 10.5 nV/rtHz white at tt, ss and ff, 14.9, 18.4 and
12.2 nV/rtHz at 10 MHz.
