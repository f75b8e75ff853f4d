# Ring noise: the fixed loads' filtered bias in the ring's fit

**Symptom.** The model bench at tt (signoff sim, schematic) on the split tuning stage printed no jitter: the
ring's noise runs failed their white-plus-flicker fit at the first bias point (xvco.a0p, W + K / f missed the
spectrum by 70 %). The ring record had been built on the stage before the split, where only vbp fed the loads.

**Cause.** The fixed part of each load now comes through vbf, filtered by 1 MOhm and 4 pF. With vbf free in the
noise runs, the filter's resistor noise reached the ring nodes as a hump below 40 kHz that W + K / f can't
follow, and it belongs to the tuning stage's record anyway. A first fix shorted vbf for noise with a 1 uF
capacitor to vdd: the noise runs' operating point then fell back to its transient form and stalled on the large
capacitor for 17 minutes before failing.

**Fix.** ring.sh reads vbf's level over the unkicked run's last cycles and holds vbf there with a source, as it
holds vbp.

**Shown by.** ring.sh at tt (band 7, 0.3265 V, the model bench's header and netlist): ring_white_rad2hz 7598,
ring_flicker_rad2hz2 5.15e8, L(1 MHz) -83.9 dBc/Hz free-running, 89 s of CPU; then the model bench at tt
gave rj_ps 2.04 with every source's line.
