# es_vco: a band's run at ss, -40 C does not finish under trap integration

**Symptom.** The vco bench at ss, -40 C ran 15 of its 16 bands in 57 to 89 s each, on an idle machine
(`signoff sim signoff/euphony.toml vco --corner ss --at temp=-40`), but band 0 took 708 s and band 1 2018 s,
so the bench took 2560 s alone; in the loaded sign-off run it had stopped at its 30-minute limit. Band 1 wrote
18552 of its 22663 time points in about one nanosecond, where vctrl steps from 0.362 to 0.397 V: trap's step had collapsed to
0.06 ps.

**Cause.** Not shown in full. Trap integration has no damping, and where the ring's low bands slow down and near
their stop above V_hi at ss, -40 C its step shrank to 0.06 ps around one transition; gear, which damps, did not. The run still ended with the right
frequencies, so the ring itself was not at fault for the time; that the low bands stop above 0.56 V and tune the
wrong way above 0.30 V at this point is the ring's own fault, recorded in signoff/pending.

**Fix.** The band runs (benches/vco/osc_band.sp, used by the vco bench and the characterisation) use gear
integration at the same 3 ps step limit.

**Shown by.** The same deck of band 1 at ss, -40 C ran in 65 s with gear (4544 time points), and band 8 in 35 s
against 43 s. Inside the window, gear's frequencies were within 0.08 % of trap's in both bands (band 8 at V_hi,
0.462 V, 0.5 %); at 0.563 V, above the window, band 8 stopped under trap and ran at 2.68 GHz under gear, a point
that lies at the edge of the ring's stop. A 0.5 % shift at a band's edge moves an overlap by several points: in
the clean-clone CI run with gear, the least overlap at ff, -40 C was 10.4 %, where trap had given -0.8 %. Bands
14 and 15 rerun there with gear at a 1 ps step moved by 0.8 to 0.9 % at V_hi and gave about -2 %: at 10 GHz the
3 ps step is some 32 steps a cycle, too coarse for either method, and the bench's pass there is not a result.
