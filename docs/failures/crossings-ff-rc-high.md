# Crossings: V_lo and the band overlap with fast devices and R and C 20 % high

**Symptom.** make crossings on commit 6f0b4d9 (docs/crossings.md): at ff devices, 0.735 V, −40 °C with R and C
20 % high the lf bench gave V_lo 0.2134 V against at least 0.22 V, and the vco bench a least band overlap of
−25.3 % against at least 10 %, so adjacent bands leave gaps. Every row held at the other three crossings.

**Cause.** The mid level's diode runs on a copy of ipre, which falls as R rises, so V_mid falls 15 mV there while
the step, a ratio of two resistors, holds. es_vco_v2i's tuned current is vctrl over a resistor and falls as 1/R,
while the band step set by the load fins does not, so each band's span over the window shrinks below the step at
the fast corner, where the overlap was already the smallest (23.3 % at ff, 125 °C).

**Fix.** V_lo: attempt 1 below holds it. The band overlap: not made yet; the case stands in the open items. A
tuned current or band step that track each other over R is the candidate.

**Attempt 1 (V_lo).** The levels deck's operating points at ff, 0.735 V, -40 C showed the cause: R from 0.8 to
1.2 took the diode from 0.370 to 0.346 V (moderate inversion, 59 mV an e-fold of current) and V_mid from 0.351 to
0.336 V, while the half step stayed at 0.12 V. There the window is 0.245 V of the 0.26 V between the limits, so
V_mid must lie within 0.343 to 0.358 V at both R. A level from ipre times a resistor does not help: V_x falls
11 mV over the same R, as much as the diode for the same level. V_mid is now 0.80 V_d + 0.17 V_p + 0.03 vdd, with
V_d a 2-fin diode and V_p the fold diode's drain, both on the same 5 uA copy: V_p rises with R as V_d falls, and
the split also sets the supply's weight against the process's, the other half of the margin. R from 0.8 to 1.2
now moves V_mid 9 mV. The 200 k bottom leg is gone; a switch on the fold's supply stops the new leg's current
when pre = 0. The lf bench (schematic, each run alone, commit 97f25ec); the figures before are the levels deck's
operating points at 7b74b18, which equal that commit's lf bench at ff_rc_high to 0.1 mV:

| Point | V_lo (V) | V_mid (V) | V_hi (V) | Settling (mV) | V_lo, V_hi before (V) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.22659 | 0.34807 | 0.47079 | 0 | 0.2265, 0.4707 | 105 for both ends |
| tt, 125 C | 0.23652 | 0.33213 | 0.42395 | 0.0008 | 0.2292, 0.4166 | |
| ss, -40 C (ss_cold) | 0.22381 | 0.34384 | 0.46725 | 0.0029 | 0.2272, 0.4705 | 103 for both ends, 68 as ss_cold |
| ss, 125 C | 0.23112 | 0.32756 | 0.42193 | 0.0876 | 0.2282, 0.4191 | |
| ff, -40 C | 0.23098 | 0.35386 | 0.47610 | 0 | 0.2281, 0.4732 | 100 for both ends |
| ff, 125 C | 0.24350 | 0.33944 | 0.43036 | 0 | 0.2328, 0.4197 | |
| ff_rc_high | 0.22309 | 0.34492 | 0.46420 | 0.0001 | 0.2134, 0.4545 | 64 |
| ff_hot_low | 0.22733 | 0.31781 | 0.40535 | 0 | 0.2224, 0.4005 | 51 |
| ss_rc_low | 0.23871 | 0.33579 | 0.43370 | 0.0001 | 0.2482, 0.4427 | 58 |

Every level row holds at the six sign-off points and the four crossings. The least margins are 3.1 mV (V_lo at
ff_rc_high), 3.8 mV (V_lo at ss, -40 C) and 3.9 mV (V_hi at ff, -40 C), against 6.5 to 7.2 mV at the sign-off
points before: at -40 C the three now share the 15 mV that the cold ff window leaves. V_mid at tt, 25 C is 0.3425 V
against 0.3411 V (operating point), and it still moves 0.2 V a volt of supply. The off draw is 0.03 to 0.39 uW,
6 to 9 % above before when hot (operating points with pre = 0). With doubled wire loads the lf bench at ss gave
the same levels and settling (112 CPU-s). The refstop bench at tt held: the C1 node moved 3.65 mV against at
most 20 (3.65 mV before), lock at 0.342 V in band 7 (383 CPU-s). The vco bench at ff, 125 C, where the window
moved most (11 mV up), gave a least band overlap of 22.9 % (23.3 % before), 4.235 GHz in band 0 at V_hi (4.253)
and 8.547 GHz in band 15 at V_lo (8.573), every row met (661 CPU-s). The band overlap at ff_rc_high is not
touched here.
