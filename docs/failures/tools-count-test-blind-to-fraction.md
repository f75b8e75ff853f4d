# es_measure count: test blind to the fractional cycle

**Symptom.** A scratch copy of `tools/measure.cpp` whose oscillator phase kept only the index of the last
edge (fractional part dropped) still passed all 12 tests of `tests/test_measure.cpp`.

**Cause.** Every count case had a whole number of oscillator cycles in the window (200, 202, 198, 176), so the
oscillator stood at the same fraction of its period at both ends and the fractions cancelled. The test could not
tell a fractional count from a truncated one.

**Fix.** Two cases were added with 200.3 and 200.8 cycles over 10 reference periods (5.0075 and 5.02 GHz), which
must read within 0.01 cycle and give count_error 0 and 1.

**Shown by.** The same truncating copy, rebuilt against the new tests, fails the count test
(11 passed, 1 failed). The unmodified source passes all 12.
