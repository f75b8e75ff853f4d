# Logic bench: the cycle-slip case missed the missing-edge detector

**Symptom.** The planted fault `tests/faults/logic_slip_as_lost.patch` (the detector declares the
reference lost at the first fdiv edge without a reference edge) passed the logic bench on a patched
copy: 6 cases passed, as on the clean logic.

**Cause.** The case held the ring 0.3 % slow, as in the second review's case R2-1. A slow ring puts two
falling reference edges into one fdiv period. The detector counts those edges in a 2-bit Gray code, so
two edges read as a change and the detector never fired. Loss of lock came from the lock detector alone,
and the watch that separates a slip from a lost reference was never exercised. The lock time-out case
had the same gap, because its leak walked the ring slow.

**Fix.** The cycle-slip case runs the ring 0.3 % slow and 0.3 % fast. A fast ring leaves an fdiv period
without a reference edge, the detector fires with the reference running, and the case checks that LOL
and SEARCH follow and HOLDOVER never does. The lock time-out case runs with the leak in both directions
and checks that HOLDOVER never comes while the reference runs.

**Shown by.** On the patched copy (build/faultcopy-logic) the bench gives
cases_passed = 4 and failures = 10: both the fast slip and the fast-drifting time-out enter HOLDOVER.
The clean logic passes both cases.
