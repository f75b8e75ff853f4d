# es_model: fdiv edges late by a third of a nanosecond

**Symptom.** In the first step runs on the test parameters (band 7 at 4.78 GHz), the first fdiv edge came at
4.53 ns instead of 20 ring cycles plus the divider delay, 4.24 ns. Later edges moved with the times of
unrelated events (reference and pclk edges), and the closed loop ran vctrl away.

**Cause.** The Newton search for the time at which the divider's count reaches its target stopped on its
phase tolerance, but returned the upper end of its bracket (the next scheduled event) instead of the time it
had found.

**Fix.** The search returns the time at which the count is within 1e-10 cycles of the target, and the bracket
only when the bracket has shrunk to 0.01 fs.

**Shown by.** The unit test for fdiv edges at a constant frequency places three edges at 4 ns k plus the
divider delay within 1 fs (`make model-test`).
