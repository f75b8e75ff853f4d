# es_measure input: short-row test passed by accident

**Symptom.** A scratch copy of `tools/measure.cpp` that accepted rows with too few values (it only rejected rows with
too many) still passed the malformed-input test.

**Cause.** The short-row file had only 6 rows. With the row accepted, the signal column lost one sample, and the file
was then rejected because its window had fewer than 3 edges. The expected failure came from the edge count, not from
the row check.

**Fix.** Every malformed file is now the well-formed 11-row file with exactly one line changed. The well-formed file
must give 4 cycles, so a bad file can only fail through its own defect. A long-row case was added.

**Shown by.** The same lenient copy, rebuilt against the new tests, fails the malformed-input test
(11 passed, 1 failed). The unmodified source passes all 12.
