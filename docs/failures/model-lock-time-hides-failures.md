# Model bench: failed calibrations hidden or crashing

**Symptom.** With the oscillator's band bits 2 and 3 swapped in a copy, the bands no longer rise with the code.
The measurements did not report this as a failing row. `es_char assemble` refused to write the parameter file
(`band 8 is not faster than band 7 at V_mid`), and the vco bench stopped with an error in the same way. When the
table was written by hand, `es_model bench` stopped with `no lock at N = 21.95 for the linear view` and printed
no figures. Had the linear view skipped that ratio, `lock_time_us` would have read 10.77 us (met), the worst of
the 404 cold starts that locked, although 38 of 442 ended in CAL_RANGE.

**Cause.** Each measurement treated a failed calibration as an input error, not as a result. The linear view
threw at the first ratio that did not lock. The worst lock time was taken over the starts that locked, so starts
in CAL_RANGE or past the time-out were counted only in `dr1_cal_range` and `dr1_no_lock`, and no row judges those.
The band-overlap measurement threw on a pair out of order, and the characterisation refused its own table.

**Fix.** A cold start that does not lock counts as the 60 us time-out. `lock_time_us` then fails the 25 us row,
and stderr gives the count and the first failing ratio. A ratio of the linear view that does not lock has no
loop of its own: it reads 0 MHz bandwidth and 0 deg margin, so `bw_min_mhz` and `pm_min_deg` fail. A band pair
out of order has no overlap: `overlap_pct` reads the drop between the two band centres as a negative share of
the band width (0 for equal bands), and stderr names the pair. The characterisation writes the table it
measured and gives a warning, and the model's calibration then shows the failure.

**Shown by.** `make model-test`: the test tables with bits 2 and 3 swapped, and with bands 9 to 15 capped at
band 8, give `lock_time_us = 60` and `bw_min_mhz = pm_min_deg = 0`. `build/bin/test_measure`: swapped band
pairs read -66.7 % and -136.7 %, and equal neighbours read 0 %. The sign-off model bench at tt on the schematic,
in a copy of the tree before and after tests/faults/vco_band_bits_swapped.patch:

| figure | clean | bits swapped |
|---|---|---|
| cold starts that did not lock (of 442) | 0 | 38, all CAL_RANGE, N = 21.64 to 22 |
| lock_time_us (at most 25) | 10.77 | 60 |
| bw_min_mhz, pm_min_deg | 4.59, 54.7 | 0, 0 (N = 21.95 and 22 do not lock) |
| band at 5 GHz, V_mid (characterisation) | 7 | 11 |
| overlap_pct of the same band tables (es_char window) | 53.0 | -288.9, bands 7 and 8 |
