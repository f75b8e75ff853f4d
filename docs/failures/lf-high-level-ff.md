# es_lf: V_hi above the pump's range at ff, -40 C

**Symptom.** The lf bench at ff (0.735 V, -40 C) gave V_hi = 0.4996 V against at most 0.48 V (clean-clone
CI run of 6e4e445, schematic). Operating points of the levels deck at the other points showed V_lo =
0.198 V at ss, -40 C and 0.217 V at tt, -40 C, both below 0.22 V; those points are no lf rows, but the
oscillator bench judges its window between them.

**Cause.** V_mid was vdd / 2, which put 0.3675 V at ff. The step ipre R_step scales with V_x, which
rises when cold: the window was 0.265 V wide at ff, -40 C, wider than the 0.26 V between 0.22 and
0.48 V, so no V_mid could have held both rows there.

**Fix.** The step is 0.92 of the old one (0.112 V at tt, 0.123 V at ff), still ipre times a resistor of
the filter's type. V_mid = 0.15 vdd + 0.65 V_d, with V_d a 5 uA diode, sits at 0.347 to 0.351 V when
cold and 0.325 to 0.329 V when hot.

**Shown by.** The lf bench: V_lo, V_mid, V_hi = 0.2286, 0.3411, 0.4528 V at tt; 0.2282, 0.3247, 0.4191 V
at ss; 0.2281, 0.3511, 0.4732 V at ff (schematic, each run alone), and 0.2265 to 0.2328 V and 0.4166 to
0.4707 V at both temperature ends of the three corners.
