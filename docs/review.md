# Review status

The design review of the plan found six faults, DR-1 to DR-6. The table gives, for each, the test or run that
must show it fixed and what that test shows now. The failing cases and their fixes are described in the design
review document, and open items stand in `signoff/pending`.

| fault | test or run | result now |
|---|---|---|
| DR-1 | vco bench, osc_overlap at the six corner and temperature points over the corner's own window; model cold-start sweep | tt: 23.7 % at -40 C and 72.3 % at 125 C, met. ff: 58.7 % at 125 C, met; -10.1 % at -40 C (a gap between bands 14 and 15), missed. ss: no figure, band 0 stops at V_hi at 125 C. The model sweep is not run (no model yet). |
| DR-2 | vco bench, div_margin at the six points; model case ss, N = 22 from the fast rail | tt 1.73 and ff 1.51 at worst, met. ss: no figure (the vco bench stops first); the divider alone divides correctly to at least 12.4 GHz at ss (benches/div). The model case is not run. |
| DR-3 | model bench, bandwidth and phase margin over N = 17.6 to 22 | not yet run: the model is not built |
| DR-4 | lf bench, precharge error at the count window's start and the levels | tt: 0.33 mV, V_lo 0.227 V, V_hi 0.471 V, met. ss: 5.63 mV, missed; V_lo 0.226 V and V_hi 0.435 V, met. ff: no operating point, no figure. |
| DR-5 | loop bench, end_error_ps of the settling run with the trim one step low and the preset 1 mV off; run times printed | tt 2.94 ps, ss 2.18 ps, ff 2.46 ps, all met, with the preset 1 mV off. At ff the trim was taken one code low (2 for 3); at tt and ss the chosen code was already the lowest, so it could not be. Transistor and settling runs took 2280 and 963 s at tt, 2078 and 998 s at ss, 2447 and 904 s at ff (sign-off run on 8 cores). |
| DR-6 | refstop bench (C1 movement before en falls); vco bench at vctrl = 0 and vdd; model reference-lost case | refstop 4.2 mV at tt and 1.95 mV at ss, met; ff no figure. Rails: tt and ff oscillate in every band; ss no figure (band 0 stops). The model case is not run. |
