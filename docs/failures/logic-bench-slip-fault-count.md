# Logic bench: the case count no longer caught the slip fault

**Symptom.** With ten cases in the logic bench, the planted fault `tests/faults/logic_slip_as_lost.patch`
(a cycle slip with the reference running enters HOLDOVER) left 7 cases passed on a patched copy. The
logic_cases row asks for at least 5, so the faults check would have missed the fault.

**Cause.** The fault entry named the logic_cases row, whose bar is a fixed count of passed cases. The
fault fails only the cycle-slip and lock time-out cases (and the reference-lost case fails on the clean
design), so every new case that passes lifts the patched count further above the bar. The logic_bench row
could not serve either, since the clean design already misses it.

**Fix.** The bench takes `--case NAME` after the parameter file and then runs that case alone, prints
its `failures` and `cases_passed`, and exits 1 when it fails. The fault entry now runs
`es_logic_bench tests/cases/model/tt.params --case cycle_slip` as its own test and looks for the text
`case cycle_slip FAILED`. Run alone, the pause-in-gain case takes its undisturbed figures from a plain
cold start of its own. Without the option the bench prints exactly what it printed before.

**Shown by.** Hand runs of the model with the Verilated logic on the tt parameters. On a patched copy,
after `make logic-bench`, the command exits 1 with `failures = 3`: the fast slip does not set LOL, does
not search again and enters HOLDOVER. On the clean tree it exits 0 with `failures = 0`. The full bench on
the patched copy gives `cases_passed = 7` and `failures = 10`. The faults check of the sign-off was not run.
