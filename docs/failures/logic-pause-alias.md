# Reference pause detector: fdiv at half the reference read as a pause

**Symptom.** In the first run of the es_ctrl directed testbench (tests/rtl/run_ctrl.sh tb_es_ctrl_smoke),
the case with an oscillator table too slow for the target never reached ERROR. The sequencer stayed in SEARCH
at band 8 for 40 us, restarting the search after every count window.

**Cause.** The fdiv domain saw reference edges through a single toggle flop clocked on the falling reference
edge. With the slow table, band 8 at NINT = 20 gave fdiv at exactly 125 MHz, half the reference. Two reference
edges fell between fdiv edges, the toggle came back to its old value, and every fdiv edge looked like one
without a reference edge. After eight of them the pause flag discarded the window. The same aliasing happens
wherever a band in SEARCH puts fdiv near half the reference.

**Fix.** The falling reference edges step a 2-bit Gray code instead of a toggle. A change between fdiv edges
now means 1 to 3 reference edges, and aliasing needs fdiv at a quarter of the reference, below the reach of any
band. One bit of the code changes an edge, so the single sample in the fdiv domain still reads either the old
or the new code.

**Shown by.** tests/rtl/run_ctrl.sh tb_es_ctrl_smoke: the slow table ends in ERROR with
CAL_RANGE at band 15 after 9.5 us, and every other case passes (29 passed, 0 failed).
