# Loop: the long run's preset error read four times too large

**Symptom.** In the loop bench at tt, the long open-loop run at the preset gave 4.99955 GHz, 0.17 mV from the
target at the band's gain of 2.6 GHz/V, but the bench read 0.69 mV and set out to correct it.

**Cause.** The secant took its slope from the two points nearest the target: the long run and the last short run,
0.14 mV apart in mean vctrl. Their frequencies differ mostly because their windows differ, so the slope came out
at 0.65 GHz/V.

**Fix.** The slope comes from the nearest point and the next nearest at least 5 mV from it in vctrl.

**Shown by.** In the next run at tt the long run read -0.035 mV and passed at the first try.
