# es_vco: frequency rose with vctrl in the upper half of the lock window

**Symptom.** In early sizings the frequency fell from vctrl = 0 to about 0.3 V and then rose again, for
example 7.49, 7.12, 6.94, 7.07, 7.27 and 7.44 GHz at 0.2, 0.25, 0.3, 0.35, 0.4 and 0.5 V (band 15, ring alone
with ideal band lines, tt, 25 C). The loop's gain would change sign inside [V_lo, V_hi].

**Cause.** The PMOS loads sit in saturation and give current but little conductance, and at V_hi their Vsg
(0.225 V) is under the PMOS threshold (about 0.3 V). As they turn off, the common mode and the swing fall. A
three-stage ring with small swing runs at a rate set by gm1 + gm2, and the lower common mode raises the PMOS
in2 gm, so the ring speeds up.

**Fix.** The loads are wide (64 fins, l = 60 nm) so that they still carry current at V_hi, with 1.2 kOhm
degeneration that caps their current near vctrl = 0. The in2 pair is small. The final cell falls monotonically
over 0 to vdd in every band at tt 25 C (ring transients with ideal band lines, all 16 bands).

**Still open.** The gain is not flat. At tt, 25 C band 0 falls 11.9 % from V_lo to V_mid and 3.7 % from V_mid
to V_hi (ring transient with ideal band lines). A single threshold-limited load can't give the planned +-12 % gain spread over a 0.25 V window at
0.7 V.
