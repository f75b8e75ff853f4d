# Model rows at tt: bandwidth 4.6 to 21.5 MHz from the measured tuning curves

**Symptom.** The first complete model bench at tt (schematic blocks, `signoff sim signoff/euphony.toml model
--corner tt`) gave bw_min_mhz 4.64, bw_max_mhz 21.5 and pm_min_deg 50.9 against 6 to 12 MHz and 55 deg. The
trim chose code 0 (36 uA) at every ratio.

**Cause.** The measured tuning curves bend inside the lock window. In band 7 the ring falls from 5.41 GHz at
V_lo (0.227 V) to 4.92 GHz at V_mid (0.349 V), then only to 4.75 GHz at V_hi (0.471 V). The window's average
gain is 2.71 GHz/V, while the local gain at V_mid is 1.42 GHz/V. The gain count sees the average, so the trim
sets the pump for a gain that the loop does not have where it settles: the local gain at the lock points ranges
from 1.3 to 5.9 GHz/V over the ratios (the model's per-ratio figures). This is the case of the design review's
DR-9.

**Fix.** Not made here. It needs the oscillator's tuning made straighter over the window, or a gain count over a
narrower span around the lock point (DR-9), with the pump's range placed from the result (DR-8).
