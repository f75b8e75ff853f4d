# Doubled rows after the single run overran CI

**Symptom.** The project's CI run of b947b9d stopped at CI's 7200 s inside the doubled run (`signoff run -D wires=2
--only lock,spec,rebuilt,goals`), after the single run had ended in SIGNOFF PASS; make exited on the signal (Error
143). The same .ci/run on a clean clone here took 5062 s for make check on 8 cores.

**Cause.** Both wire loads' rows and one faults check need some 544 CPU-minutes. CI's machine ran the faults check
in 1464 s against 964 s here, about 1.5 times slower, so the 84 minutes here became more than 120 there. The plan
had taken this machine's times alone.

**Fix.** The doubled run left make check for `make wires2` (its rows and faults, then the margins), run outside CI
(open item wires2), until one wire load's sign-off meets its CPU bound (open item ci_time).
