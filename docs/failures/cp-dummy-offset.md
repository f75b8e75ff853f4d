# es_cp: dummy follower 2 mV above vctrl at ss

**Symptom.** The loop bench's start-state check at the release (dum within 2 mV of vctrl) failed at ss
(0.665 V, 125 C): dum sat 2.17 mV above vctrl at the preset vctrl (about 0.307 V, trim code 0), 1.45 mV
at tt. A DC sweep of the pump alone (vctrl held, pump idle) gave, at code 0, 1.15 mV (tt), 2.06 mV (ss),
1.18 mV (ff) at 0.307 V, and -3.5 mV at 0.55 V.

**Cause.** Two parts, both systematic.
- The follower's own offset: in each half of the complementary buffer, the two sides of the input pair
  and of the mirror run at unequal drain voltages (the diode side at a gate-source voltage from its
  rail, the output side at dum). With 20 nm input devices the current difference this makes is 1 to
  2 mV at the input. It falls with vctrl through zero near 0.35 V, so longer devices alone only
  helped by about a third: past l = 80n the kit's output conductance no longer falls.
- The idle pump's net current into dum, tens of nA, across the follower's output resistance (about
  12 kOhm at 6.7 uA tails). The net current came from the replica amplifier's own offset (6 mV at ss,
  code 0, 0.307 V), which has the same drain-voltage fault.

**Fix.** Every input and mirror device of the follower and of the replica amplifier is now a
self-cascode: a long lower device (l = 80n) under a three-times-wider 20 nm upper device on the same
gate, which holds the lower device's drain still whatever the output does. The follower's tails are
doubled to 13 uA, which halves its output resistance and makes it faster. Icp by code is unchanged;
the pump's supply rises by 6 uA at tt.

**Shown by.** A DC sweep of es_cp with es_bias through the kit buffers, vctrl held, pump idle, codes
0 to 7: dum - vctrl at 0.307 V is now 0.17 to 0.24 mV (tt), 0.24 to 0.55 mV (ss, 125 C), 0.23 to
0.28 mV (ff, -40 C); within 0.75 mV from 0.25 V to 0.45 V except at ss below 0.3 V. The pump bench
at tt: mismatch 4.28 % before, 2.80 % after. At the rails (0.15 V and 0.55 V at ss) dum is still
up to 30 mV off: there the replica loop loses its sources' headroom (see the note on pump headroom
at ss), and the follower cannot absorb the pump's net current.

The loop bench after the change: start_dum_mv = 0.448 at ss (band 12, trim 0, vctrl preset 0.3071 V)
and 0.299 at tt (band 7, trim 0, 0.2984 V); start_pbu_mv 0.058 and 0.029; every lock row met at both.
