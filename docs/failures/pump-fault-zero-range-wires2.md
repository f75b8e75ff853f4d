# Pump fault at twice the wire load: a seed's zero charge beyond the search range

**Symptom.** The doubled-wire sign-off (`signoff run signoff/euphony.toml -D wires=2` on fe0d7d1, 8 cores) met every
row that it measured, but its faults check failed: on the copy with the planted pump fault the pump bench stopped
at ff, so ref_spur had no value there and the fault did not count as caught. The bench stopped in the mismatch
seeds' refinement: seed 11's zero charge at the trimmed code extrapolated to −1.405 ns, beyond the ±1.4 ns range of
`es_char zero`, and two refinement runs landed at the same phase ("zero: two cycles at the same phase").

**Cause.** The faulty pump sinks current from vctrl between pulses, so its static phase error is more than a third
of the reference period, and the clamp of the zero search holds the next run at the same phase. The static phase
error and the spur are read in one bench, so the seed's error voids the spur too.

**Fix.** The refinement keeps the last estimate when `es_char zero` can't place a zero (benches/pump/run.sh): the
seed's static phase error is printed as not refined (spe_refined_within = 0) and the spur stands. On a copy with
the planted pump fault, `signoff sim signoff/euphony.toml pump --corner ff -D wires=2` (commit 7b74b18, 414 s wall,
624 CPU-s) refined seed 11 once, stopped at the second refinement with the last estimate −1.405 ns, and printed
ref_spur −24.69 dBc against at most −32, so the fault is caught at ff.
