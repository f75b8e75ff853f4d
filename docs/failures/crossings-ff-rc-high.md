# Crossings: V_lo and the band overlap with fast devices and R and C 20 % high

**Symptom.** make crossings on commit 6f0b4d9 (docs/crossings.md): at ff devices, 0.735 V, −40 °C with R and C
20 % high the lf bench gave V_lo 0.2134 V against at least 0.22 V, and the vco bench a least band overlap of
−25.3 % against at least 10 %, so adjacent bands leave gaps. Every row held at the other three crossings.

**Cause.** The mid level's diode runs on a copy of ipre, which falls as R rises, so V_mid falls 15 mV there while
the step, a ratio of two resistors, holds. es_vco_v2i's tuned current is (vdd − vctrl) over a resistor and falls as 1/R,
while the band step set by the load fins does not, so each band's span over the window shrinks below the step at
the fast corner, where the overlap was already the smallest (23.3 % at ff, 125 °C).

**Fix.** V_lo: attempt 1 below holds it, in the product. The band overlap: attempt 2 below, a PMOS in triode in the
ring's tuning leg, in the product since commit 085ad35. make crossings on commit 5e4f31d (docs/crossings.md) gave
27.9 % at ff_rc_high and met every binding row at all four crossings; the clean-clone .ci/run of the same commit
ended in SIGNOFF PASS. Attempt 1, a 1.5 times tuned current, met the row too but missed the model agreement at tt.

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

## Band overlap: where the loss comes from

Band decks of the vco bench (benches/vco/osc_band.sp in job.sh's wrapper, 4 ps step, staircase 0, V_lo, V_hi, vdd)
were run by hand at ff, 0.735 V, −40 °C on the ff_rc_high window (V_lo 0.2134 V, V_hi 0.4545 V), bands 14 and 15,
whose overlap is the least. The unchanged design there gave the crossing run's figures to 5 digits. One factor at a
time was put back to its sign-off value (×0.8):

| Run | Band 14 at V_lo, V_hi | Band 15 at V_hi | Span of 14 | Step 14 to 15 | Overlap | CPU |
|---|---|---|---|---|---|---|
| R and C ×1.2 | 7.665, 7.340 GHz | 7.747 GHz | 4.34 % | 5.55 % | −25.2 % | 70 s |
| C ×0.8 | 7.665, 7.339 | 7.749 | 4.35 % | 5.59 % | −25.6 % | 57 s |
| R ×0.8 | 8.610, 7.973 | 8.374 | 7.69 % | 5.04 % | +37.0 % | 69 s |
| r_tune alone ×0.8/1.2 | 8.054, 7.500 | 7.908 | 7.12 % | 5.44 % | +26.4 % | 61 s |
| r_centre alone ×0.8/1.2 | 8.281, 7.924 | 8.335 | 4.40 % | 5.20 % | −15.3 % | 71 s |
| r_ind alone ×0.8/1.2 | 7.556, 7.226 | 7.624 | 4.46 % | 5.50 % | −20.6 % | 60 s |

C moves the overlap by 0.4 points: no capacitor with cfac lies in the ring, and the stage's filter is not yet
switched in within a band run. The 62 points are R's; put back alone, the tuned current's r_tune gives back 52, the
fixed part's r_centre 10 and the composite loads' gate resistor 5. The reading above is right for the tuned current,
but the fixed part falls as 1/R too; what R does not set is the rest of the ring's pull-up (the composite loads and
the skewed PMOS pair), so with less current from es_vco_v2i the frequency moves less per relative change of current.
In the crossing run's table a band's span is nearly the same in GHz across the bands (0.29 GHz in band 0 to 0.32 GHz
in band 15), so its share falls from 7.7 % to 4.1 % while the step stays 4.9 to 5.6 %; at ff, −40 °C (R ×0.8, CI run
of 2b5e730) the span runs 10.8 to 7.3 % over steps of 4.6 to 5.1 %.

## Attempt 1 for the overlap

**Change.** The tuned current is made 1.5 times larger (r_tune 1.3 kΩ to 870 Ω), so that with R 20 % high it is what
it was with R 20 % low, and the fixed part is lowered (r_centre 9.8 to 12.8 kΩ) so that a load carries the same
current at the tt window's centre. The tuned and fixed devices keep their current density and drops: tuned loads 24
to 34 fins with 560 Ω, the tuning diode 136 fins with 140 Ω, the leg's sink and copy 288 fins with 133 Ω; fixed
loads, the fixed diode and its replica 40 to 30 fins with 1280 Ω.

**Figures.** The vco bench (`signoff sim`, schematic, on es_vco_v2i and es_vco_cell with the sizes above and the
rest of the product's design before the V_lo change):

| Point | Least overlap | Lowest frequency | Highest frequency | Divider margin | Other rows | CPU |
|---|---|---|---|---|---|---|
| ff_rc_high, −40 °C | 17.8 % (was −25.3 %, crossing run of 6f0b4d9) | 3.541 GHz | 8.192 GHz | 1.93 | met | 855 s |
| ff, 125 °C | 48.7 % (was 23.3 %, CI run of 2b5e730) | 4.214 GHz (was 4.253) | 8.737 GHz | 2.06 | met | 810 s |

The least overlap at ff_rc_high is still bands 14 to 15, the step 5.6 % over a span of 6.6 %. Band decks at the
other sign-off points (the CI run's windows): ff −40 °C bands 14 and 15 overlap 58.5 % (was 36.7 %), band 0 at V_hi
4.030 GHz (was 4.124); ss 125 °C band 15 at V_lo 5.877 GHz (was 5.754); ss −40 °C band 15 at V_lo 5.892 GHz (was
5.741) and band 0 oscillates at vctrl = vdd (2.458 GHz, full swing); 22 to 44 s of CPU a deck. At ff −40 °C, band
15, the local gain at V_mid is 1.02 of the window's chord (base design 1.00) and the segments' ratio 1.17 (1.15):
the copy keeps its headroom at V_lo. The gain itself is about 1.5 times larger at every point (ff −40 °C band 15:
3.92 against 2.61 GHz/V).

The model bench at ff (`signoff sim signoff/euphony.toml model --corner ff`, schematic, 994 s of CPU) met every row
with the larger gain: the logic's trim moved from codes 3 and 4 to code 1 (Icp 41.5 to 42.2 uA against 55 to 65 uA),
bandwidth 9.23 to 9.89 MHz (was 8.57 to 10.07), phase margin at least 59.4° (59.0°), counted over local gain 1.000
to 1.018 (1.001 to 1.031), random jitter 1.50 ps (1.39), of which the tuning stage 0.64 ps (0.55); the figures in
brackets are the CI run of 2b5e730. At ss (676 s of CPU) every row was met too: codes 2 and 3 (4 and 5), bandwidth
8.89 to 10.18 MHz (8.42 to 9.65), phase margin at least 59.1° (59.7°), gain ratio 0.933 to 1.018 (0.945 to 1.019),
random jitter 2.69 ps (2.51), of which the tuning stage 1.10 ps (0.86) against the review's 1.5 ps (DR-16). At tt
(887 s of CPU) every row was met: code 1 at every ratio (3 and 4), bandwidth 8.96 to 10.05 MHz (8.33 to 9.98), phase
margin at least 60.9° (60.9°), gain ratio 0.988 to 1.018 (0.995 to 1.037), random jitter 2.05 ps (1.90), of which
the tuning stage 0.86 ps (0.72).

**What is left.** The overlap at ff_rc_high holds with 7.8 points of margin, in runs that are no sign-off. Not run:
the vco bench at the other four sign-off points, the loop, refstop and pump benches at every corner, the noise
check, and the crossings again. At tt and ff the trim now sits one code above its lowest.

**A second attempt** should aim at what R does not set instead of at the gain: let the tuned current follow the
ring's device-set pull-up, for example r_tune in series with a PMOS in triode so that the leg tracks fast and slow
devices as the composite loads do, or put part of each band step into current (a switched share of the fixed part
from r_centre, with fewer fins), so that step and span both scale as 1/R. Either keeps the gain's spread over
corners narrower than a 1.5 times tuned current. A cheaper help is the top fin groups: at ff_rc_high the steps of
bands 13 to 15 are 5.5 to 5.6 % where the groups were sized for about 4 %.

## Attempt 1, continued

These runs are on attempt 1's es_vco_v2i and es_vco_cell with the product's present design, V_lo's mid level
included, one ngspice at a time.

**The trim's headroom.** The logic takes code k as the number of j from 1 to 7 with 8 S r^(j−1/2) < G N
(architecture, the logic), so the code depends on S/N alone, which is 64 times a band's span over the window as a
share of the target. Code 0 takes every S/N from 10.75 up, and holds the loop gain within the trim's half step
(x = 8 S r^k / (G N) at most 1.082) up to 12.58. The tuned current 1.5 times larger makes S 1.48 to 1.52 times larger
wherever both designs were measured. The counts below come from the model benches' parameter files of attempt 1 (tt,
ss, ff), its vco bench tables (ss −40 °C, ff 125 °C, ff_rc_high) and, marked as estimates, the CI run's tables of
2b5e730 and the crossing run's of 6f0b4d9 with S times 1.5. N runs from 17.6 to 22, at the bands that the model
picked where it ran, elsewhere at every band whose window holds the target:

| Point | S/N | Codes | x | Codes before |
|---|---|---|---|---|
| tt, 25 °C | 9.36 to 10.19 | 1 | 0.94 to 1.03 | 3, 4 |
| tt, −40 °C (estimate) | 10.55 to 12.27 | 0, 1 | 0.93 to 1.08 | 2, 3 |
| tt, 125 °C (estimate) | 6.97 to 7.95 | 2, 3 | 0.93 to 1.07 | 5, 6 |
| ss, 125 °C | 7.77 to 8.58 | 2, 3 | 0.96 to 1.07 | 4, 5 |
| ss, −40 °C | 12.0 to 13.35 | 0 | 1.03 to 1.15 | 2 |
| ff, −40 °C | 9.50 to 10.28 | 1 | 0.96 to 1.03 | 3, 4 |
| ff, 125 °C | 6.27 to 7.08 | 3, 4 | 0.93 to 1.07 | 6 |
| ff_rc_high (old window) | 5.77 to 6.93 | 3, 4 | 0.93 to 1.08 | 6, 7 |
| ff_hot_low (estimate) | 7.45 to 8.30 | 2, 3 | 0.93 to 1.08 | 5 |
| ss_rc_low (estimate) | 9.14 to 10.36 | 1, 2 | 0.94 to 1.08 | 3, 4 |

The trim reaches code 0 at −40 °C with tt and ss devices and nowhere reaches code 7; codes 5 to 7 are unused. At ss,
−40 °C it runs out for N from 17.6 to 20, where the loop gain stands 9 to 15 % above its target. The model bench has
no point there, so es_model bench was run (5 CPU-s) on a parameter file with the band table of the vco bench at ss,
−40 °C below (each band's three points inside the window drawn on its shape at ss, 125 °C) and the pump, PFD, filter
and precharge of the ss_cold crossing's pump bench (6f0b4d9): code 0 at every ratio, bandwidth 9.44 to 10.57 MHz,
phase margin at least 58.6°, counted over local gain 0.971 to 1.014. So the bandwidth row holds there, 1.43 MHz
below its top. The same file with the base design's band table (the CI run's) gives code 2, 8.60 to 9.71 MHz and
59.6°. Its lock time is another matter (a retried lock, below). To give ss, −40 °C its half step again, the code-0
current must fall by at least 5 %. A whole step does it: every code's Icp times 1/1.17 and CAL.G times 1.17 (93.0 to
108.75, field value 435). Every code then moves up one, so the used codes are 0 to 5 and the pump's current at every
other lock point stays where it is.

**A smaller step.** Band decks of the vco bench (as above, 4 ps step) at ff_rc_high on its present window (V_lo
0.2231 V, V_hi 0.4642 V, the lf bench with the new mid level), bands 14 and 15. The 1.3 times step has r_tune 1.0 kΩ
and r_centre 11.5 kΩ, tuned loads of 31 fins with 620 Ω, the tuning diode of 124 fins with 155 Ω, the leg's sink and
copy of 250 fins with 154 Ω, and fixed loads, fixed diode and replica of 34 fins with 1130 Ω:

| Tuned current | Band 14 at V_lo, V_hi | Band 15 at V_hi | Span of 14 | Step 14 to 15 | Overlap | CPU |
|---|---|---|---|---|---|---|
| 1.3 times | 7.701, 7.286 GHz | 7.696 GHz | 5.53 % | 5.63 % | 1.1 % | 29 and 46 s |
| 1.5 times (attempt 1) | 7.757, 7.274 GHz | 7.684 GHz | 6.43 % | 5.64 % | 15.1 % | 32 and 36 s |

On the present window attempt 1 keeps 15.1 % (17.8 % on the old one), and 1.3 times misses. The row needs about 1.43
times, where ss, −40 °C would still run out of code 0 (x up to 1.09). No step in between serves both.

**The benches not run before**, each alone at one corner (`signoff sim signoff/euphony.toml BENCH --corner CORNER`,
schematic), against the CI run of 2b5e730:

| Bench | Figures with attempt 1 | CI run | CPU |
|---|---|---|---|
| loop, tt | band 7, trim 1, Kvco 3.52 GHz/V; step 60.25 ps, correction 68.6 %, count error 0, 5.0022 GHz; settled 7.12 ps; power 2.56 mW; model agreement 30.1 % against at most 20: missed | trim 4; 60.3 ps, 81.3 %, 0, 5.0020 GHz; 2.86 ps; 2.44 mW; 7.32 % | 1853 s |
| loop, ss | band 11, trim 2, Kvco 3.52 GHz/V; step 60.16 ps, correction 87.5 %, count error 0, 5.0023 GHz; settled 1.37 ps (trim 1); power 1.96 mW; model agreement 3.18 %: every row met | 60.0 ps, 89.0 %, 0, 5.0021 GHz; 3.18 ps; 1.72 % | 1424 s |
| pump, tt | trim 1, Icp 31.3 µA; spur −89.5 dBc; static phase error 82.6 and 69.0 ps before and after trim (stretch row, missed as before); charge per pulse 0.989 and 0.991 of Icp times width; zero charge at −7.21 ps (code 0) and −5.43 ps (code 1) | trim 4; −92.9 dBc; 85.3 and 64.2 ps; 48.3 µA and zero charge at −1.83 ps at code 4 (CI run of 9deb12e) | 623 s |
| refstop, tt | trim 1; C1 moved 2.39 mV before en falls, 6.49 mV settled; held frequency 0.46 % high | trim 4; 3.65 and 9.87 mV; 0.46 % | 349 s |
| vco, ss −40 °C (`--corner ss --at temp=-40`) | window 0.2238 to 0.4673 V; lowest 2.930 GHz, highest 5.904 GHz, least overlap 84.6 %, divider margin 1.89, no rail stop, tap 0.382 to 0.624 of the cycle, no glitch: every row met | 3.05 and 5.74 GHz, 76.5 %, 1.97 | 829 s |

The spur rises 3.4 dB with the gain and stays far under −32 dBc. The refstop bench holds: the lower current moves C1
less, and the held frequency is the same since the larger gain makes up for the smaller shift.

**The loop bench's miss.** The transistor run crosses zero after cycle 9 and ends at −18.9 ps, still falling; the
model crosses after cycle 12 and ends at −8.3 ps. The pump delivers its DC current per pulse at code 1 (0.99), so
there is no dynamic excess. What grows at the low code is the pump's zero-charge offset: −5.43 ps at code 1 against
−1.83 ps at code 4 (0.17 fC a cycle against 0.09 fC), and the settling run ends at −7.0 ps at code 0 (−2.86 ps at
code 3 in the CI run). The model has no such offset, the same gap that the failure note on the model's phase step at
tt found. Added to the model's track by superposition (the loop settling to −5.43 ps, not to 0), the difference
falls to 13.8 % at trim 1 (es_model step and agree against the run's phase file, no ngspice). With the model's start
moved instead, 0.6 mV below its lock point gives 4.8 %, and each 0.1 mV moves the figure by 4.8 points. The settling
run's end, 7.12 ps against at most 10, has lost most of its margin to the same offset. At ss the loop bench closes
at trim 2, its settling run at trim 1 ends at +1.37 ps, and the model agrees within 3.18 %: the offset that hurts at
tt belongs to that corner's low codes. The pump step of the first paragraph would not mend this, since it keeps the
same current at these lock points.

**A retried lock at ss, −40 °C.** In the same es_model bench on the ss, −40 °C file every one of the 442 cold starts
locks, but at N = 21.6 the first WAIT_LOCK ran out and the second try locked: 23.95 µs against at most 25, where
every other ratio takes 10.77 µs, as does every corner in the CI run's model bench. Its trace (es_model trace) shows
why. The logic closes at the third of the window nearest the target, here V_lo, where band 14 runs at 5.737 GHz,
6.2 % above 5.4 GHz, since a third of a span that is now 19 % wide is that far. The divider then slips against the
reference, the missing-edge detector takes the pump off and resets the PFD at each slip, and between slips the pump
drives vctrl down, to 0.12 to 0.25 V at 5.8 to 5.96 GHz, until the 4 µs run out. The second close, at the same level
from another reference phase, locked within 1 µs. With the base design's table (the CI run's) no start retried. So
the larger span adds a second risk: one start in 442 at ss, −40 °C leans on the retry, and a second failed try would
end in CAL_LOCK.

**What is left.** Attempt 1 stays out of the product. Three ways on, each needing the whole sign-off again:
- Keep the pump's current where it was: CAL.G times 1.5 (139.5, field value 558) puts the codes back to 2 to 7, and
  the filter scaled with the gain (R over 1.5, C1 and C2 times 1.5: 4.8 kΩ, 27 pF and 1.35 pF at tt) keeps the
  bandwidth and zero. C1 grows by 9 pF.
- Give the model the pump's zero-charge offset by code, which the pump bench already measures.
- The second attempt above, whose narrower gain spread leaves the codes nearer the middle. It alone also narrows the
  span that sets the frequency error at the close; the first two leave the retried lock at ss, −40 °C.
Not run on attempt 1: the loop bench at ff, the pump and refstop benches at ss and ff, the vco bench at tt,
at ss, 125 °C and at ff, −40 °C, the noise check and the crossings.

## Crossings rerun

make crossings on commit b947b9d (docs/crossings.md) with the two-diode mid level: V_lo at ff_rc_high 0.2231 V
(met), and the least band overlap there −28.6 % on the new window (V_lo 0.2231 V, V_hi 0.4642 V), against −25.3 %
on the old one. Every binding row holds at the other three crossings.

## Attempt 2 for the overlap

**Change** (branch overlap3, commit 9555991, es_vco_v2i and es_vco_cell only). The ring's pull-up has parts that R
does not set, strongest with fast devices, so the tuned current should follow the devices too: a PMOS in triode
(40 fins, 80 nm, gate at vss) in series with r_tune carries about a third of the leg's drop at tt, with r_tune
700 Ω. The tuned loads grow from 24 to 34 fins with 560 Ω, the tuning diode to 136 fins with 140 Ω, the leg's sink
and copy to 288 fins with 133 Ω; r_centre is 10.1 kΩ. The top fin group (off only in band 15) falls from 33 to 30
fins, since the top steps reach 5.5 % at ff with R high.

**Figures** (`signoff sim`, schematic; the three vco runs one at a time, the model and loop benches at tt side by
side; the vco runs through benches/crossings/crossings.toml for
ff_rc_high and signoff/euphony.toml with `--at temp=125` for the others), against the CI run of b947b9d and the
crossing run of b947b9d:

| Run | Attempt 2 | Product | CPU |
|---|---|---|---|
| vco, ff_rc_high | least overlap 27.9 %; 3.697 to 8.356 GHz; divider margin 1.89; every row met | −28.6 %; 3.582 to 8.055 GHz | 768 s |
| vco, ff 125 °C | least overlap 28.2 %; lowest 4.283 GHz (at most 4.37); every row met | 22.9 %; 4.235 GHz | 687 s |
| vco, ss 125 °C | highest 5.649 GHz (at least 5.5); least overlap 59.5 %; every row met | 5.748 GHz; 63.5 % | 613 s |
| model, tt | code 3 at every ratio; bandwidth 8.19 to 9.32 MHz; phase margin at least 61.2°; gain ratio 0.962 to 1.003; random jitter 2.00 ps, tuning stage 0.86 ps; every row met | codes 3 and 4; 8.33 to 9.95 MHz; 61.0°; 1.90 ps, 0.72 ps | 545 s |
| loop, tt | band 6, trim 3; step 60.5 ps, correction 79.3 %, count error 0, 5.0026 GHz; settled 4.34 ps; power 2.59 mW; model agreement 12.8 %; every row met | band 7, trim 4; 81.7 %; 2.87 ps; 2.44 mW; 6.33 % | 960 s |

Attempt 2 meets the overlap at ff_rc_high with 17.9 points to spare and keeps the trim at code 3 at tt, where
attempt 1 fell to code 1 and missed the model agreement. What it costs: the highest frequency at ss, 125 °C keeps
0.149 GHz of margin (0.248 before; the doubled wires took 0.034 GHz more in the CI run), the tuning stage's jitter
at tt rises from 0.72 to 0.86 ps (review budget 1.5 ps), and the supply power at tt by 0.15 mW.

A second set of single runs on the same commit, eight side by side on 8 cores (CPU of each in brackets). In both
tables the random jitter is the model bench's estimate from impulse sensitivities and schematic device noise with
the BSIM-CMG default noise parameters:

| Run | Attempt 2 | Product (CI run of b947b9d) |
|---|---|---|
| vco, tt −40 °C (529 s) | 3.664 to 7.376 GHz, least overlap 69.9 %, divider margin 2.09, tap 0.377 to 0.621; every row met | 3.57 to 7.15 GHz, 62.3 % |
| vco, tt 125 °C (488 s) | 3.742 to 6.992 GHz, 46.1 %, 2.23, tap 0.381 to 0.623; every row met | 3.73 to 7.02 GHz, 47.6 % |
| vco, ss −40 °C (518 s) | 3.119 to 5.881 GHz, 78.8 %, 1.84, tap 0.382 to 0.624; every row met | 3.06 to 5.75 GHz, 76.5 % |
| vco, ff −40 °C (532 s) | 4.243 to 9.263 GHz, 53.6 %, 1.88, tap 0.374 to 0.619; every row met | 4.12 to 8.96 GHz, 36.9 % |
| model, ss (561 s) | codes 5 and 6; bandwidth 8.47 to 9.91 MHz; phase margin at least 59.4°; gain ratio 0.958 to 0.998; random jitter 2.66 ps, tuning stage 1.04 ps; every row met | codes 4 and 5; 8.43 to 9.69 MHz; 59.7°; 2.51 and 0.86 ps |
| model, ff (636 s) | codes 2 and 3; 8.70 to 10.08 MHz; 59.1°; 0.998 to 1.023; 1.45 ps, tuning stage 0.65 ps; every row met | codes 3 and 4; 8.47 to 9.89 MHz; 59.0°; 1.39 and 0.55 ps |
| loop, ss (986 s) | band 12, trim 5; step 60.1 ps, correction 88.1 %, count error 0, 5.0023 GHz; settled 1.68 ps (trim 4); power 1.81 mW; model agreement 1.82 %; every row met | band 11, trim 5; 88.9 %; 3.22 ps; 1.87 mW; 1.42 % |
| loop, ff (994 s) | band 2, trim 2 from the model; **the transistor run stopped at 41.9 ns on a time step too small** (cause not analysed), so no loop row has a value there; the settling run ran through | band 3, trim 4; every row met |

So every row measured on attempt 2 so far is met, and the codes stay within 2 to 6 at the three corners' 25 °C
points, where the base design used 3 to 5; the spread over corners is narrower than attempt 1's but not gone, and
the codes at ss, 125 °C and at ff_rc_high were not counted.

**Screening before the whole runs** (operating points of es_vco_v2i with one load, about ten sizings, which gave
attempt 1's measured gain ratio within 2 %; then 20 band decks, 676 CPU-s, over four variants of r_centre 10.0 to
10.5 kΩ and the top group 30 or 33 fins; the 33-fin variant showed that the top group does not move band 15): the
final size was predicted to widen the spans 1.44 times at ff_rc_high, 1.14 times at ss, −40 °C and 1.08 times at
ff, 125 °C, where the triode's resistance rises. The trim codes worked out from the vco bench tables by the logic's
rule at the six ratios: 3 to 4 at ff_rc_high (6 to 7 before), 5 to 6 at ff, 125 °C (S/N 4.50 to 4.94), 5 to 6 at
ss, 125 °C; from band decks of the 10.5 kΩ variant, code 1 at ss, −40 °C (S/N 9.99) and code 2 at ff, −40 °C. Each
end keeps about 7 % of S/N: ss, −40 °C against code 0 and ff, 125 °C against code 7. The tuning stage's noise at
tt, V_mid (benches/noise/tune.sh, 7 CPU-s) is 21.6 nV/√Hz at 1 MHz and 15.7 at 10 MHz, against 21.8 and 14.9.
The operating points show the triode flattening the tuning at V_lo by about 5 to 10 %; the model benches' gain
ratios above (0.958 to 1.023) hold it within the row.

**What is left.** The loop bench's transistor run at ff must run through (its stop is a finding against attempt 2
until explained); then the pump and refstop benches at every corner, the lf and buffer benches (their cells are
unchanged, but the pump's spur reads the oscillator's gain), the noise check, the crossings and the doubled wire
loads, as a whole sign-off. It is not in the product until that sign-off is green.

## Attempt 2, continued

**The loop bench's stop at ff.** Its cause was the bench's, not the ring's: the kit buffer that stands for the
logic's input on the divider's half-cycle tap had no load, and the run's step control gave out on one of its 3 ps
falling edges (failure note loop-fdivh-buffer-unloaded). The loop and vco benches now load the logic's kit
buffers on fdiv and fdivh with the first level of the routed logic's clock tree (commit 08350b9).

**The benches not run before** (`signoff sim`, schematic, one bench at one corner each; the pump and buffer
benches on commit 9555991, six side by side; the loop bench on 08350b9, three side by side), against the CI run
of b947b9d:

| Run | Attempt 2 | Product |
|---|---|---|
| pump, tt | trim 3; spur −94.9 dBc; static phase error 90.1 ps (stretch row, missed as before); mean at trim −2.75 ps | trim 4; −92.9 dBc; 85.1 ps; −2.51 ps |
| pump, ss | trim 5; −89.3 dBc; 81.0 ps; +0.39 ps | trim 5; −92.7 dBc; 78.0 ps; +0.12 ps |
| pump, ff | trim 2; −88.5 dBc; 92.3 ps; −4.96 ps | trim 4; −91.1 dBc; 94.8 ps; −4.28 ps |
| buffer, tt, ss, ff | shortest phase 82.77, 82.69, 83.32 ps | 82.46, 82.68, 83.31 ps |
| loop, tt | band 6, trim 3; step 60.5 ps, correction 77.6 %, count error 0, 5.0026 GHz; settled 4.34 ps; power 2.59 mW; model agreement 15.1 %; every row met | band 7, trim 4; 81.7 %; 2.87 ps; 2.44 mW; 6.33 % |
| loop, ss | band 12, trim 5; 60.1 ps, 85.9 %, 0, 5.0024 GHz; settled 1.68 ps; 1.82 mW; agreement 2.49 %; every row met | band 11, trim 5; 88.9 %; 3.22 ps; 1.87 mW; 1.42 % |
| loop, ff | band 2, trim 2; 60.2 ps, 70.5 %, 0, 5.0026 GHz; settled 5.40 ps; 3.66 mW; agreement 17.1 %; every row met | band 3, trim 4; 4.53 ps; 3.41 mW; 8.15 % |

The refstop and lf benches hold none of the changed cells. With the loads on the logic's buffers the loop bench at
tt gave 15.1 % where the same ring without them gave 12.8 %.

**What it costs.** The model agreement keeps 4.9 points at tt and 2.9 at ff, against 13.7 and 11.8 before: the
transistor runs end 13.6 and 17.8 ps from zero at trims 3 and 2 (11.1 and 14.2 ps at trim 4 before), since the
pump's zero-charge offset grows at the low codes and the model has no such offset (Attempt 1, continued). Giving the
model the pump's offset by code, which the pump bench measures, is the way to win the margin back.

The whole sign-off that "What is left" above asks for is the Fix at the top of this note.
