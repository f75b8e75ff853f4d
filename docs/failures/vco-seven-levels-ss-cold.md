# Oscillator bench: seven levels read a dying ring as running at ss, -40 C

**Symptom.** To shorten the sign-off, the vco bench was put on the seven levels that its rows and the logic read
(both rails, V_lo, V_mid and 30 mV either side, V_hi) in place of its eleven. In the clean-clone CI run that
followed, the least band overlap at ss, -40 C read 61.4 % (met) and the ring stopped at only 3 band and rail
points, where the eleven levels had given -55.5 % and 11 stops. At tt, -40 C the overlap moved from 24.4 % (trap)
to 30.9 %. The bench also printed osc_outer_stops = 0 with no point between V_hi and the rail measured.

**Cause.** At ss, -40 C the ring dies near V_hi in several bands, and it takes longer than the 0.32 ns of settling
to do so. Bands 0, 8 and 10 were rerun by hand on three staircases: on the seven levels they read 2.60, 3.78 and
3.93 GHz at V_hi (0.462 V), reached by a 100 mV step; with 2 ns of settling at each of the same levels none of
them oscillates at V_hi; on the 31 mV staircase band 0 stops from 0.437 V, band 8 falls to 3.01 GHz and band 10
stops at V_hi. The readings fit a swing that is still decaying at the end of the window after the longer step
into V_hi, so the shorter staircase judged the window more kindly than the circuit deserves. The integration step and the tolerances were not the
cause (failure note "Characterisation: the band deck's ring ran 0.2 % fast" has the step check at tt).

**Fix.** The vco bench is back on its eleven levels, with the points between V_hi and the rail and between the
rail and V_lo, so that the steps into V_hi and the rails stay as short as before. The seven levels stay only in
the loop bench's characterisation (es_char staircase --points read), which judges no oscillator row and refines
its chosen band on the 31 mV staircase. Still open: a band run that tells a decaying swing from a steady one
within the window, so that no staircase can read a dying ring as running.

**Since.** The vco bench runs five levels (0, V_lo, V_mid, V_hi, vdd), each settled 1.0 ns after its step (the
first 0.6 ns), at a 4 ps step. Its band measurement compares the ring's differential swing over the two halves of
each window, and reads a level whose second-half swing is under 0.95 of the first half's as not oscillating. The
vco bench at ss of 8d82b87 (both temperatures, schematic) read no level as decaying and no rail stop. Its least
swing ratio was 0.9977 at -40 C and 0.9980 at 125 C. Its fmin and fmax lay within 0.2 %, and its overlap within
0.13 points, of the clean-clone CI run of f68d044 on the eleven levels. In the clean-clone CI run of 6e4e445 the
least swing ratio over the six points was 0.9975, no level read as decaying, and no band stopped at a rail. The
check has met no dying ring in a transistor run yet: its tests use synthetic swings.
