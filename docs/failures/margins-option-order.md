# Margins: the write command took --out for --config

**Symptom.** In its first test run, `es_margins write RUN1 RUN2 --config CONFIG --out FILE` failed with "write
needs two run folders, --config and --out", though both options were given (test_margins, the command test).

**Cause.** One statement chose the option's target by comparing `args[i]` and took its value with `args[++i]`.
In C++17 the right side of an assignment is sequenced first, so the comparison read the value, not the option.

**Fix.** Each option is read by a statement of its own.

**Shown by.** The next test run passed all twelve tests, the command test among them.
