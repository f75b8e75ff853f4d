# Oscillator bench: coverage judged over a nominal window

**Symptom.** At ss the vco bench judged coverage and overlap over 0.2075 to 0.4575 V, while the precharge makes
0.226 to 0.435 V there, a window 16 % narrower. The band 0 stop at 125 C was seen at 0.4575 V, outside the window
that the loop can use (design review, DR-10).

**Cause.** The bench took V_lo and V_hi as vdd/2 -+ 0.125 V instead of the levels that es_lf makes at that corner
and temperature.

**Fix.** The bench first solves es_bias and es_lf with pre = 1 at s = 00, 01 and 10, and lays its vctrl staircase
through the three levels it finds (with 0, vdd and points near V_mid). Coverage, overlap and the rail stops are
judged over the measured V_lo to V_hi. The model's characterisation uses the same start, so both read one window.

**Shown by.** The vco bench at tt judged 0.2167 to 0.4807 V at -40 C and 0.2468 to 0.4521 V at 125 C, and met
every oscillator row at both temperatures (overlap 24.4 % and 65.0 %).
