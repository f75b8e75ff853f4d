# Characterisation: no operating point at ff, -40 C, and a filter fit spoiled by leakage when hot

**Symptom.** In a whole sign-off run on a copy of the project, the characterisation stopped at ff, -40 C and at
ss, 125 C (model and loop benches). At ff, -40 C the PFD deck found no operating point, the precharge deck stopped
with "timestep too small" 75 ps into its s1 edge, and the pump deck's operating points with en = 0 failed; each
time the trouble node was inside a kit buffer's input (`n_m0_g`). At ss, 125 C the R-C1-C2 fit missed the
filter's impedance by 13 % at 10 kHz. A vco bench run at tt, 125 C stopped on the same fit (9.4 %).

**Cause.** At ff, -40 C the off devices leak so little that the kit buffers' floating input nodes are nearly
undefined, as the lf and loop benches found before. When hot, the off precharge switches and the bias leak about
0.12 uS across the filter, which dominates its admittance at 10 kHz but is under 1 % of it above 300 kHz.

**Fix.** The PFD deck sets rshunt = 100 MOhm (it moves the tt edges by 0.3 ps), the pump deck 100 GOhm (about
20 pA more leakage in its figures, none visible in Icp), and the precharge deck integrates with gear at 10 ps
steps and a 100 ps s1 edge (the tt time constant moved from 19.75 to 19.76 ns). The filter's .ac starts at
300 kHz, a quarter of the loop's zero. The vco bench no longer fits the filter, which it does not use.

**Shown by.** At ff, -40 C (the corner's header, schematic) every deck then ran to its end: PFD reset 39.2 ps,
precharge time constant 11.3 ns, Icp 48.5 to 137.9 uA, R 5.76 kOhm, C1 14.4 pF, C2 0.720 pF (fit within
0.03 %). The tt, 125 C filter data from 300 kHz up fit within 0.29 %.
