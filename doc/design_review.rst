Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan.
They worked concrete cases through it by hand and by short calculations, and no circuit was simulated for that
review. Its faults are DR-1 to DR-6. A second reading of the plan against the specification, also by hand, found
R2-1 to R2-3 before the logic was built. The first closed loop was then reviewed in the same way, from its
netlists, its benches and the waveforms and logs of its sign-off run, with short pump, PFD and filter decks and
linear loop calculations to show each case. Its faults are DR-7 to DR-12. The self-calibrating loop was reviewed
from its sign-off run, with the model's own calibration and linear view fed the parameter files of that run, and
its faults are DR-13 to DR-15. The linear ring tuning was reviewed from the sign-off run of dfbb53a with short .op
and .noise decks, and its faults are DR-16 to DR-18; their rows cite the clean-clone CI run of 151345e and the
single bench runs named in them. The plans beyond the specification and the release were then reviewed by reading
and calculation, with short reruns of the release's own decks (DR-19 to DR-32). The table keeps DR-27 to DR-30,
which bear on the specification's rows and the sign-off's cost; DR-19 to DR-26, DR-31 and DR-32 concern
quantisation-error cancellation, the pump's linearity for it, the clock spine and centre spread, which are not
built. Every fault was checked against the
numbers of the design it was found in, the design was changed or the change was planned, and no limit was eased.

The table keeps each case once. The last column gives what the covering test shows now and names the run. The
CI run is the clean-clone ``.ci/run`` of commit 6e4e445, the whole ``signoff run signoff/euphony.toml`` of this
release with one wire load on 8 cores, after the ring's tuning was made linear (DR-13) and the sign-off's CPU
time was cut (DR-15). A cell that says "the
sign-off run" refers to the whole sign-off run of the first self-calibrating release, before that change, and
a cell that gives another run names it. Every block figure comes from the schematic, and the model bench runs the
model on the block measurements of the same run at each corner. The logic bench closes its loops around the model
with the tt parameter file of a model bench run, kept with the tests. A case whose test has not run says so, and
a fix that is not made yet is marked as planned.

The sign-off run of the first self-calibrating release found no operating point for the pump's characterisation
deck at ff and for the lf bench at tt, and it stopped the vco bench at −40 °C at its 30-minute limit, so several
cells below say "no figure" for it. Those decks now give every node a 1 GΩ path to ground and the vco bench has
60 minutes.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 24 18 23

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Result now
   * - DR-1
     - At ss, 125 °C and N = 21.5 no band's lock window holds the target, so a cold start ends in CAL_RANGE on a
       legal ratio. Binary-weighted fins give equal period steps, which grow to 6 to 7 % at the fast end.
     - High
     - The band code is decoded into 15 thermometer fin groups of geometric size (equal relative steps of about
       4.9 %). The window is 0.25 V wide and each band spans about 7 %. Overlap is judged over the window that the
       corner's own precharge makes, and CHECK needs both the target and 0.995 of it inside the counts.
     - vco bench, osc_overlap at the six corner and temperature points, and the model cold-start sweep over N =
       17.6 to 22 at every corner, spread off and on
     - Met in the CI run. The vco bench, over the window that es_lf makes in the same run (DR-10), gives a least
       overlap of 69.7 and 53.6 % at tt, 79.0 and 66.1 % at ss and 51.7 and 32.8 % at ff (−40 and 125 °C), and
       band 0 at V_hi reaches 3.07 to 4.18 GHz and band 15 at V_lo 5.78 to 9.04 GHz at the six points. The
       overlap at ff, −40 °C no longer sits near the bench's step limit (4 ps since DR-15). The model bench of the same run made
       442 cold starts over N = 17.6 to 22, spread off and on, at each corner, with no CAL_RANGE and no failure to
       lock (dr1_cal_range 0, dr1_no_lock 0). In the logic bench the calibration_range case ends in ERROR with
       CAL_RANGE and passes. Earlier, on the ring with vctrl on the load gates, band 1 stopped at V_hi at ss,
       −40 °C and the overlap at ff, −40 °C was about −2 % at a 1 ps step.
   * - DR-2
     - At ss, N = 22 in band 15 the oscillator passes the divider's limit, edges are dropped, vctrl runs to the
       rail and WAIT_LOCK never exits.
     - High
     - Every divider stage is rated to 1.1 times the oscillator's highest frequency at every corner and
       temperature. WAIT_LOCK has a time-out back to SEARCH, then ERROR with CAL_LOCK.
     - vco bench, div_margin at the six points, and a model case at ss, N = 22, started with vctrl at the fast
       rail
     - Met in the CI run: div_margin 2.05 and 2.19 at tt, 1.83 and 1.91 at ss and 1.83 and 2.01 at ff (−40 and
       125 °C), each a lower bound, since the divider passes at the first frequency tried (17, 12 and 19 GHz). The model case at N = 22 from the fast rail locks at every corner within the lock_time row's
       10.77 µs. The logic bench of the same run passes its lock_timeout case: with the ring drifting slow or fast,
       the first try times out to SEARCH and the second ends in ERROR with CAL_LOCK.
   * - DR-3
     - At ss and ff over N = 17.6 to 22 the trimmed bandwidth leaves 6 to 12 MHz, because the gain count is short
       and taken at the integer ratio.
     - High
     - The gain is counted at modulus 8 with the modulator held (about 100 counts). The trim compares 8 S r^k with
       G N using the fractional N, and the crossover is centred in the window common to the three corners.
     - model bench, bandwidth and phase margin at N = 17.6, 17.95, 18.95, 20, 21.95 and 22 at every corner
     - Met in the CI run. Over the six ratios the bandwidth is 8.30 to 8.95 MHz at tt, 8.17 to 9.19 MHz at ss and
       8.40 to 9.27 MHz at ff, with a least phase margin of 61.4°, 60.2° and 58.9°, against 6 to 12 MHz and 55°.
       The count phase sweep moves S by at most 2 counts (dr3_s_spread).
   * - DR-4
     - In every SEARCH and GAIN step vctrl is still moving when the count starts, and at ss V_hi lies outside the
       pump's compliance, because a current-fed resistor string precharges 24 pF with a 0.25 to 0.43 µs time
       constant.
     - High
     - es_lf precharges through a unity-gain transistor buffer (under 20 ns into 23 pF). V_mid = vdd / 2 comes
       from a divider and the step from ipre R_step, so the step still scales with V_x / R.
     - lf bench at every corner: precharge error at the start of the count window under 1 mV, and the levels
       inside the window
     - lf bench, sign-off run: at ss the precharge error at the count window is 5.75 mV, missed, with V_lo 0.226 V
       and V_hi 0.435 V, met. At tt and at ff the bench gave no figure, because ngspice found no operating point
       (gmin and source stepping failed at the input of the pre buffer). At tt this is new: the previous sign-off
       run gave 0.33 mV there, before the pump's amplifiers were self-cascoded (DR-7). The characterisation in the
       model bench of the same run, which precharges the filter alone, measures a time constant of 19.8 ns at tt and
       33.9 ns at ss into C1 + C2. In the CI run the lf bench runs at all three corners (gear at a 20 ps step since
       DR-15): 0.33 mV at tt and 0.002 mV at ff, met, and 5.21 mV at ss, missed; V_lo 0.227, 0.226 and 0.234 V,
       met; V_hi 0.471 and 0.435 V at tt and ss, met, and 0.4996 V at ff, missed against 0.48 V. es_lf was then
       changed: V_mid comes from 0.15 vdd and a diode in place of vdd / 2, the step runs through R_step between
       C1 and the buffer's feedback input, and the buffer's inputs run in weak inversion with an eight-fold output
       mirror. The lf bench, now at both temperature ends of every corner, met every row in single runs: at worst
       0.09 mV (ss, 125 °C), V_lo 0.226 V (tt, −40 °C) and V_hi 0.473 V (ff, −40 °C). At the crossing of fast
       devices with R and C 20 % high V_lo fell to 0.213 V (crossing run of 6f0b4d9), since the diode's current
       falls as R rises; V_mid now weighs that diode against the fold diode's drain, which rises with R (0.80 V_d
       + 0.17 V_p + 0.03 vdd), and the crossing run of b947b9d gave 0.2231 V there (docs/crossings.md; failure
       note crossings-ff-rc-high gives the sign-off points too).
   * - DR-5
     - A 40 ps step leaves 3 to 7 ps after 40 cycles, plus offsets, and a 100-cycle transistor run takes over 30
       minutes a corner.
     - Medium
     - Two runs: a settling run of at least 100 cycles with behavioural oscillator and divider fitted at the
       corner, and a short transistor run started near lock with a phase step.
     - loop bench, end_error_ps of the settling run with the trim forced one step low and the preset 1 mV off,
       with the run times printed
     - Settling run, sign-off run: the largest error over the last 5 of 100 cycles is 4.23 ps at tt and 1.05 ps at
       ss, met, each with the preset 1 mV high. The trim was not one code low at either corner, because the logic
       chose code 0, the lowest. No figure at ff, because the loop bench stopped in its characterisation (see DR-1).
       The transistor run (20 cycles) and the settling run took 636 and 573 s at tt and 547 and 542 s at ss, on 8
       cores loaded by the sign-off's own parallel benches. In the CI run, with the linear ring, the settling run started one code low (trim 2, 3 and 2) and
       1 mV high and ended within 4.23 ps at tt, 0.59 ps at ss and 4.65 ps at ff, met.
   * - DR-6
     - When the reference stops, DN is held for about 70 ns, C1 moves 0.1 to 0.3 V and the open gate passes a slow
       clock. If the ring stops at a rail, REF_LOST never fires.
     - High
     - A missing-edge detector in the fdiv domain disables the pump, resets the PFD (port rst) and closes the gate
       within one reference period. The monitor runs on pclk and flags a stopped oscillator. The ring oscillates
       with vctrl at either rail.
     - refstop bench (C1 moves under 20 mV before en falls), vco bench at vctrl = 0 and vdd, and a model
       reference-lost case (frequency held within 1 %, relock and gate reopened after the reference returns)
     - refstop bench, CI run: the C1 node moves 3.12 mV at tt and 1.45 mV at ss before en falls, met (130 ns from
       the precharged operating point since DR-15). No figure
       at ff, because the bench finds no operating point at −40 °C. vco bench at the rails, same run: no band stops
       at vctrl = 0 or vdd at any corner or temperature (osc_rail_stops 0). The model case (model bench, same run)
       holds the frequency within 0.50 % at tt, 0.48 % at ss and 0.73 % at ff and locks again 1.42 µs after the
       reference returns, but misses the one reference period for closing the gate when the reference stops low:
       4.15, 4.11 and 4.21 ns after the first missing edge, against 4 ns (dr6_passed 0). The logic bench's
       reference_lost case fails on the same point (4.15 ns, 2 failed checks) and passes its other checks. In a
       development run the directed testbench of es_ctrl (tb_es_ctrl_smoke in Icarus, behavioural oscillator)
       passes its looser check: pump off, PFD reset and gate closed within 12 ns of the stop, HOLDOVER with
       REF_LOST, and relock without a new search after the reference returns.
   * - DR-7
     - In both lock runs the pump sinks a false 3.4 fC a cycle at the release (about 94 ps of phantom phase error)
       for some 32 ns. The phase error dives from +50 to −30 ps by cycle 9 and creeps back with the R-C1 time
       constant, where a linear loop with the bench's own figures (36 µA, 2.62 GHz/V, N = 20) crosses zero at
       cycle 14 with an 8 ps undershoot. The runs start with initial conditions that leave out vdd, so Cpbu starts
       with 0.378 V across it, pbu starts at 1.078 V and Nup is off.
     - High
     - Start from a consistent state, with vdd and every supply-referred node in the initial conditions. The bench
       fails unless, at the release, dum is within 2 mV of vctrl and pbu within 2 mV of its DC value.
     - loop bench, start-state check at every corner, the phase-error trace replotted, and the model's agreement
       on the corrected runs
     - Shown at tt and ss in the loop bench of the sign-off run, where both lock runs start from the operating point
       with vdd in the start set. At the release dum sat 0.30 mV from vctrl and pbu 0.03 mV from its operating point
       in the transistor run at tt (0.21 and −0.02 mV in the settling run), and 0.45 and 0.06 mV at ss (0.16 and
       0.03 mV), against 2 mV (start_dum_mv, start_pbu_mv). The transistor run's phase error falls from 60.3 ps
       through one zero crossing after cycle 10 to −17.2 ps at cycle 20 at tt, and from 60.0 ps to its least value
       of −20.5 ps at cycle 15 at ss. The replotted trace at tt is in the datasheet. On these runs the model's
       agreement is 34.2 % at tt and 45.7 % at ss, missed against 20 % (see the failure note "Loop: the model's
       phase step at tt too slow" for the two causes found at tt). No figure at ff (see DR-1). In the clean-clone CI
       run of 4d5cc11 the start check held at all three corners: dum 0.30, 0.45 and 0.42 mV from vctrl and pbu
       0.03, 0.06 and 0.02 mV from its operating point at tt, ss and ff in the transistor run, and every lock row
       was met (reduction 72.1, 70.2 and 73.6 %, count error 0, 5.0025, 5.0009 and 5.0009 GHz, settled 4.18, 1.29
       and 3.66 ps); the agreement was 32.7, 36.9 and 20.004 %, still missed. In the CI run the start check held at all three corners: dum 0.08, 0.58 and 0.06 mV from vctrl
       and pbu 0.04, 0.05 and 0.02 mV from its operating point at tt, ss and ff in the transistor run, and every
       lock row was met (reduction 73.2, 80.7 and 72.2 %, count error 0, settled 4.23, 0.59 and 4.65 ps).
   * - DR-8
     - The pump current that gives a 5.5 MHz crossover spans 4.6 times over corners and temperatures (16 to 19 µA
       at tt 125 °C on the steep side of V_mid, 42 to 74 µA at −40 °C), while the trim spans 3.0 times from 32 µA,
       so code 0 is chosen at tt and ss. At tt 125 °C code 0 gives a bandwidth of 15 to 17 MHz against 12 MHz, and
       at ss 125 °C, N = 22, a phase margin of 52.5° against 55°. The ring's gain moves 3.5 times over corners and
       temperatures.
     - High
     - Planned, not made yet: reduce the ring's gain spread over corners and temperatures, and move the pump's
       range down with a wider geometric step within three bits (r about 1.25 spans 4.8 times).
     - model bench, bandwidth and phase margin at every corner, temperature end and ratio, with the chosen code
       printed at each, which must lie inside 1 to 6
     - Met in the CI run. With the linear tuning (DR-13) the gain at the lock points is 2.2 to 2.6 GHz/V over
       the corners, the pump's output is 8/11 of its former current and CAL.G is 93.0: the trim chose code 3 at
       every ratio at tt, 4 at ss and 2 and 3 at ff, inside 1 to 6, and the bandwidth rows are met (DR-3). The
       trim keeps its 3.0 span in steps of 1.17; the ring's gain no longer needs the wider step.
   * - DR-9
     - Within one band's window the local gain is 0.61 to 1.41 times the window's average (at tt 125 °C, 2.5
       against 5.5 GHz/V on either side of V_mid), because the tuning curve bends where the PMOS loads enter weak
       inversion. A trim from the window-average count misplaces the crossover by up to 40 %, against 12 % in the
       budget.
     - High
     - Planned, not made yet: linearise the tuning over the window, or count the gain over a narrower span centred
       where the loop will settle, or both.
     - model bench, bandwidth with the lock point near V_lo and near V_hi (ratios chosen to put it there) at every
       corner
     - Met in the CI run, by the linear tuning of DR-13. With the lock point near V_lo and near V_hi the model
       bench's ratios give bandwidths of 8.17 to 9.27 MHz over the corners (dr9_bw_min_mhz, dr9_bw_max_mhz), and at
       the six ratios the local gain lies within 0.987 to 1.036 of the counted gain.
   * - DR-10
     - At ss the vco bench judges coverage and overlap over 0.2075 to 0.4575 V, while the precharge makes 0.226 to
       0.435 V (16 % narrower). The band-0 stop at 125 °C was seen at 0.4575 V, outside the real window.
     - Medium
     - The vco bench measures the precharge levels that es_lf makes in its own run and judges the window between
       them.
     - vco bench at every corner and both temperature ends
     - Shown at 125 °C at every corner in the vco bench of the sign-off run, which measures the levels in its own
       run and judges the window between them: 0.247 to 0.452 V at tt, 0.226 to 0.435 V at ss and 0.266 to 0.471 V
       at ff. At ss, 125 °C every band oscillates over that window, which covers 2.77 to 6.18 GHz. At −40 °C the
       same bench measured the levels (0.217 to 0.481 V at tt, 0.198 to 0.462 V at ss and 0.234 to 0.500 V at ff)
       but gave no figure for the bands (see DR-1). V_lo at ss, −40 °C lies below the 0.22 V, and V_hi at ff, −40 °C
       above the 0.48 V, that the lf rows ask at the corners. In the clean-clone CI run of 4d5cc11, with the ring's
       wire estimates of es_pll in the band deck, band 1 stops at V_hi (0.462 V) at ss, −40 °C, inside the window,
       so the bench gives no window figure there; the other five points judged their own windows and met the
       coverage and overlap rows, the overlap at ff, −40 °C (10.7 %) only on the 3 ps step that is too coarse there
       (open items, osc_overlap).
   * - DR-11
     - The loop bench picks the trim from a nominal table (35 to 105 µA), the pump's netlist stated 33 to 100 µA
       and the pump bench measures 36.1 to 101.8 µA. The transistor run never uses the trim that the logic would
       choose, because there is no single source for Icp by code and no logic in the lock runs.
     - Medium
     - The pump current by code is measured in the same run, and the lock runs take band and trim from the logic's
       own search and gain count (model or es_ctrl). The pump's netlist no longer states a current table.
     - loop bench, which prints the band and code that the logic chose, and a transistor run that uses them
     - Shown at tt and ss in the loop bench of the sign-off run. The logic's own search and gain count, run through
       the model on the same run's block measurements, chose band 7 and trim 0 at tt and band 12 and trim 0 at ss,
       and both lock runs used them. The pump current by code was measured in the same run (36.0 to 101.8 µA at tt
       and 27.0 to 74.9 µA at ss, at vctrl = 0.35 V). No figure at ff (see DR-1). In the clean-clone CI run of
       4d5cc11 the calibration on the seven-point table, repeated with the chosen band refined, chose band 7 and
       trim 0 at tt, band 12 and trim 0 at ss and band 2 and trim 2 at ff, and the lock runs used them. In the CI run the calibration chose band 7 and trim 3 at tt, band 11 and trim 4 at ss and band 3
       and trim 3 at ff, and the lock runs used them; the loop bench characterised only the five bands that the
       search read at each corner.
   * - DR-12
     - The whole CI run took 68 minutes on 8 cores in one clean-clone run and 20.4 minutes in another on an idle
       machine (transistor runs of 2078 to 2447 s against 563 to 655 s). With the benches still to come and the
       doubled wire run, CI would pass its 120 minutes. The 40-cycle transistor run behind a serial band and
       preset search is the longest chain, and it stretches threefold with the machine's load.
     - Medium
     - Keep one wire load's run under 30 minutes on an idle machine, so that both wire loads fit CI with room for
       load. The transistor run is no longer than its rows need (ten reference cycles started in lock, as the
       specification allows), independent open-loop runs go side by side, and each bench prints its wall time.
     - CI run on a clean clone, wall time printed for each bench
     - Superseded by DR-15, which bounds the CPU time instead of the wall time. The CI run took 1602 s (27
       minutes) of wall time on an otherwise idle 8-core machine: 1217 s for the rows and 288 s for the
       faults check. The vco bench took 392 to 500 s a point, the model bench 278 to 467 s and the loop bench 567
       to 823 s, with the transistor run at 327 to 522 s. Each bench prints its wall time.
   * - DR-13
     - At tt with trim 0 at every ratio, N = 17.6 locks in band 4 at 0.278 V with a local gain of 4.85 GHz/V
       (17.9 MHz) and N = 17.95 in band 5 at 0.328 V with 1.31 GHz/V (4.6 MHz), while the gain count sees the
       window's chord, 2.73 GHz/V. Over the corners the local gain at the lock points spans 0.67 to 5.74 GHz/V,
       so no code holds 6 to 12 MHz, band 1 stops at V_hi at ss, −40 °C, and the model's agreement moves 40 to 55
       points for 1 mV of lock point. The PMOS loads gated straight by vctrl cross their threshold in the window.
     - High
     - es_vco_v2i sets the loads' current to (vdd / 2) / r_centre plus (vdd − vctrl) / r_tune, four times over,
       through a diode equal to one load. The fixed part holds the loads on the part of the ring's characteristic
       where the frequency is linear in their current, and both parts scale with vdd / R, which follows that part
       over the corners. The loads' degeneration is 600 Ω, the band fins are 1.3 times their former size and 78
       fixed fins a side place the bands. The pump's output is 8/11 of its former current and CAL.G is 93.0, so
       the trim lands on codes 1 to 6. The attempts before this one each have a failure note on es_vco or es_vco_v2i.
     - model bench: band, code, lock vctrl, local and counted gain and their ratio at the six ratios
       (gain_ratio_min, gain_ratio_max, budget 0.85 to 1.15), bandwidth and phase margin; vco bench at the six
       points with every band running at both rails
     - Met in the CI run (model on schematic block measurements). The local gain at the lock
       point over the counted gain is 1.004 to 1.020 at tt, 0.987 to 1.032 at ss and 1.007 to 1.036 at ff over the
       six ratios, against 0.85 to 1.15; the trim chose code 3 at tt, 4 at ss and 2 and 3 at ff, inside 1 to 6;
       the bandwidth is 8.30 to 8.95, 8.17 to 9.19 and 8.40 to 9.27 MHz and the least phase margin 61.4°, 60.2°
       and 58.9°. The vco bench of the same run met every oscillator row at all six points with every band running
       at both rails: band 0 at V_hi 3.07 to 4.18 GHz, band 15 at V_lo 5.78 to 9.04 GHz, least overlap 32.8 % and
       divider margin at least 1.83. The model's agreement in the loop bench moved from 32.7, 36.9 and 20.004 %
       (CI run of 4d5cc11) to 22.8 % (tt, still missed), 10.9 % (ss) and 15.7 % (ff).
       With the triode in the tuning leg (clean-clone run of 5e4f31d, failure note crossings-ff-rc-high) the gain
       ratio is 0.966 to 1.003 at tt, 0.958 to 0.998 at ss and 0.999 to 1.023 at ff, and the trim chose code 3 at
       tt, 5 and 6 at ss and 2 and 3 at ff.
   * - DR-14
     - Locked at 5.0 GHz at tt, NINT and NFRAC written for 5.499 GHz and CTRL rewritten hand the new ratio
       straight to the modulator: the output slews 10 % with the gate open, the lock flag never falls and the loop
       settles below V_lo with the old trim.
     - Medium
     - A ratio applied while started is checked by count against the chosen band's c_lo and c_hi, as CHECK does
       for the target and 0.995 of it. Inside, band, code and lock are kept. Outside, the gate and the lock flag
       fall at once and the sequencer restarts from SEARCH; the band moves one cycle later, and the divider takes
       the new ratio only with the gate closed. es_retarget in the bring-up code follows the rule.
     - logic bench: ratio_step_up (N = 20 to 21.996), ratio_step_down (20 to 18) and ratio_step_small (1e-4 of N)
     - Passed in the logic bench (model with the Verilated logic on the tt parameters of the linear ring, CI
       run): in ratio_step_up and ratio_step_down the gate closes 8.7 ns after the CTRL write, before the
       divider's first new modulus, the ring stays within 0.1 % of the old target while the gate is open, and the
       loop relocks in the new band with a code counted anew (relock 10.3 µs); in ratio_step_small band, code and
       lock are held and the gate never closes. 9 of 10 cases pass; the miss is reference_lost (R2 rows and the
       open items).
   * - DR-15
     - The clean-clone .ci/run of 9aec3d4 took 36 min 57 s on 8 idle cores and 247 CPU-minutes. With the doubled
       wire run and the pump, buffer and noise benches it needs some 600 CPU-minutes, past CI's 120 minutes on 4
       cores. The ring is characterised three times a corner, and the faults check reruns the model bench at three
       corners.
     - Medium
     - One wire load's sign-off within 120 CPU-minutes, each bench measuring the ring once, faults aimed at short
       benches. Done in the first attempt: the model bench characterises the ring on the seven points that the
       logic reads, and .ci/run prints its CPU time. Done in the second: the vco bench on five levels with a
       decay check and a 4 ps step, the model bench's bands at 4 ps, the loop bench's characterisation only of
       the bands that the search reads, with no refinement, the divider's limit on one frequency, the lf bench on
       gear at 20 ps, the refstop bench from the precharged operating point, and the block benches' own pools cut
       to one or two ngspice, since sign-off already runs eight jobs at once. In the third, not yet through a
       clean-clone CI run: the pump deck on dc sweeps, the precharge deck and the lf bench at a 100 ps step limit
       with points after each control edge, the vco bench on four levels, and the loop bench's characterisation
       without the divider's limit, an estimated 22 CPU-minutes from single decks.
     - user plus system time of .ci/run on a clean clone, in the README beside its wall time
     - Missed in the CI run: 144 CPU-minutes (8611 s user and 55 s system for make check) and 1602 s of wall
       time, against 120 CPU-minutes; the clean-clone run of f68d044, after the first attempt, took 252 and 2497 s.
       The rows met and missed are the same; the oscillator and model figures moved by under 2 %. What is left, in CPU-minutes of single runs at one
       corner times three: the loop bench's transistor runs (about 20) and settling runs (about 12), the vco
       bench (about 35 for six points), the model bench (about 22) and the same again in the faults check, where
       the band-bit fault reruns it at three corners (open item ci_time). With the benches added since, the
       clean-clone run of f1aac7d took 368 CPU-minutes and 3631 s for make check (SIGNOFF PASS). Run side by
       side with the doubled wire run (clean clone of 9deb12e), the two took the rows alone 83 and 86 minutes and
       passed CI's 120 minutes. Run after it, as its rows alone, the clean-clone run of b947b9d here took 5062 s
       and 544 CPU-minutes for make check, 2106 s and 964 s for the single run's rows and faults and 1739 s for
       the doubled rows, every row met at both loads; the project's CI run of the same commit overran its
       120 minutes inside the doubled run. The doubled run (make wires2) stays out of CI until this bound is met
       (open item wires2). On 5e4f31d the clean-clone run took 385 CPU-minutes and 3941 s for make check, and
       make wires2 after it, whole, 360 CPU-minutes and 61.4 minutes (SIGNOFF PASS at both loads).
   * - DR-16
     - At N = 20 with spread off, es_vco_v2i with its six loads is 80 nV/√Hz referred to vctrl at tt, 98 at ss
       and 66 at ff, flat from 100 kHz to 100 MHz, which through the landed loop alone gives 3.7 to 4.3 ps of
       the 5 ps row. The diode carried four times each leg, so the legs' devices reached the loads with a current
       gain of 4, and the fixed part was as noisy as the tuning part. The noise view had no term for the stage.
     - High
     - Each load is split. Its tuned part comes from a tuning leg copied 1:1 through degenerated 192-fin devices
       into a diode four tuned loads wide, so the leg reaches each load with a gain of a quarter. Its fixed part
       comes through vbf, filtered by 1 MΩ and 4 pF (40 kHz), with a start-up timer that ties vbf to the fixed
       diode and lets a replica charge the capacitor for the first 0.12 to 0.29 µs. The noise view has a line for
       the stage. Two attempts before this one failed (failure notes on the 1:1 copies alone, the first split's
       compression and the filter's start), and the split then stopped the loop bench's preset at ss and ff until
       the decks started ga and gc at the split stage's operating point and Nwf kept the filter resistor off the
       fixed diode during start-up (failure note on the preset after the split).
     - model bench at every corner: rj_ps with a line per source, the tuning stage's at most 1.5 ps
     - Met in the CI run of 151345e (model estimate on schematic .noise with the BSIM-CMG default noise
       parameters): the stage gives 12.6, 16.3 and 10.7 nV/√Hz white at tt, ss and ff, and 0.78 and 0.94 ps at tt
       and ss; rj_ps is 2.04 and 2.67 ps there, inside the 5 ps row and the 4 ps stretch row. ff had no figure in
       that run (the ring's noise runs found no operating point until 1 GΩ went on every node); ring.sh and
       tune.sh at ff alone then gave the ring's L(1 MHz) −86.3 dBc/Hz and the stage 10.7 nV/√Hz. The oscillator
       rows held at all six points (least overlap 27.9 % at ff, 125 °C), and the bandwidth (7.70 to 10.14 MHz),
       phase margin (at least 58.7°) and gain ratio (0.944 to 1.046) at every corner. The loop bench, run alone at ss and ff after the start-up mends, met every lock row there (correction 89.4 and 76.2 %, settled error 0.64 and 4.63 ps).
       With the triode in the tuning leg (clean-clone run of 5e4f31d) the stage gives 0.86, 1.04 and 0.65 ps at
       tt, ss and ff and rj_ps is 2.00, 2.66 and 1.45 ps, still inside 1.5 ps and the 5 and 4 ps rows.
   * - DR-17
     - From cycle 2 on the transistor run corrected 12 to 15 % more phase each cycle than the model at tt, while the
       model's gain at the lock point was within 0.8 % of the transistor's and its Icp came from a DC sweep.
     - Medium
     - The pump bench measures the charge per cycle against phase error over 25 to 145 ps of either sign at the
       trimmed code, over Icp times the width, and the loop bench prints the transistor run's phase correction
       from cycle 2 to 8 over the model's (correction_ratio).
     - pump bench, pump_gain_up and pump_gain_dn; loop bench, correction_ratio and agreement_pct
     - The dynamic gain is 0.985 and 0.991 at tt and 0.985 and 0.990 at ss (pump bench, CI run of 151345e), and
       0.981 and 0.979 at ff (the bench run alone), so the charge per pulse is 1 to 2 % below Icp times the width
       and does not explain the excess; the model keeps the DC Icp. With the split tuning stage the loop bench at
       tt gave a correction ratio of 0.98 and an agreement of 3.76 %, met (CI run of 151345e). Run alone at ss and ff after the start-up mends, the loop bench gave correction ratios of 1.03 and 1.04 and agreements of 3.34 and 9.08 %, so the agreement row is met at every corner and has left the open items.
       In the clean-clone CI run of 2b5e730, with the new filter levels, the dynamic gain is 0.986 and 0.988 (tt),
       0.984 and 0.993 (ss) and 0.985 and 0.980 (ff); the correction ratio is 1.05, 1.02 and 1.04 and the agreement
       7.32, 1.72 and 8.24 %, met at every corner.
   * - DR-18
     - The refstop bench read the C1 movement only until en fell, at trim 3 at every corner. After en falls C2's
       charge from the last pulse moves into C1, and at ss the logic chooses code 4.
     - Low
     - The refstop bench takes the logic's band and trim from a partial characterisation and the model's
       calibration at N = 20, and also prints the settled C1 movement at 125 ns and the held frequency's error
       from the oscillator's local gain.
     - refstop bench at every corner, refstop_c1_mv, refstop_c1_settled_mv and refstop_held_freq_pct
     - In the CI run of 151345e: at tt (trim 3) 3.12 mV before en falls, 8.45 mV settled, the held frequency 0.39 %
       high; at ss (trim 4) 1.71, 6.16 mV and 0.29 %. At ff the bench found no operating point, because with
       ref, fb and rst low the PFD's latches have several DC solutions; the deck now starts the detector idle
       (.ic on up and dn), and the refstop bench run alone at ff gives 7.13 mV before en falls, 14.06 mV settled
       and 0.60 % high (trim 3), with tt unchanged. The missing-edge detector now also samples the rising
       reference edges on the divider's half-cycle tap (fdivh of es_mmd, 0.37 to 0.63 of the cycle, divider bench
       alone at each corner): the logic bench closes the gate 2.25 ns after a reference stops low and 2.00 ns
       after one stops high, within one period. The datasheet states the held frequency's error.
       In the clean-clone CI run of 2b5e730 the C1 node moves 3.65, 2.00 and 8.27 mV before en falls at tt, ss and
       ff (trim 4, 5 and 4), 9.87, 7.19 and 16.24 mV settled, and the held frequency is 0.46, 0.33 and 0.69 % high:
       met at every corner.
   * - R2-1
     - In LOCKED with auto-relock, a ring stuck 0.3 % slow at the end of its band slips a cycle. Two reference
       edges then fall between two fdiv samples, the reference toggle reads unchanged and the missing-edge
       detector enters HOLDOVER. The reference is running, so CLOSE and WAIT_LOCK follow and the lock detector
       declares lock again. The fabric gets bursts of clock, LOL stays clear and no band is searched again.
     - High
     - After the detector fires, the pump stays off while the reference is watched for a few fdiv periods. A
       running reference sets LOL and takes the loss-of-lock path (SEARCH with auto-relock). Only a reference that
       stays silent leads to HOLDOVER.
     - logic bench, a case with the ring held 0.3 % slow in LOCKED
     - Passed in the logic bench of the CI run (model with the Verilated logic, tt parameters): the cycle_slip
       case, with the ring 0.3 % slow and 0.3 % fast in LOCKED, sets LOL and leads to SEARCH, never to HOLDOVER.
       With ten cases, the planted fault that takes a slip for a lost reference leaves 7 passing, above the
       logic_cases bar of 5, so the fault now runs its own case (es_logic_bench --case cycle_slip), which fails
       with it. The faults check of the CI run caught it.
   * - DR-27
     - es_vco's ring nodes reach two other delay cells and the converters, about 5 µm of wire (some 0.9 fF), yet
       carry the local 0.15 fF. Band 15 at ss, 125 °C, V_lo runs at 5.649 GHz with 0.15 fF and 5.471 GHz with
       1.0 fF on those six nets, so osc_high (5.5 GHz) fails beyond about 0.8 fF.
     - High
     - Planned: a stated estimate from its span for every net that leaves its cell, and the top of the band plan
       regained with the fixed load Nf0.
     - vco bench at every corner with the stated estimate; the doubled wire run
     - Not built (open item DR-27).
   * - DR-28
     - The first allocation of 120 CPU-minutes sits under the runs that the rows cannot drop: the flow's route
       alone took 1528 CPU-s, ten transistor cycles at three corners 19.5 CPU-minutes, sixteen pump seeds at three
       corners about 12; the floors add up to about 130 before the model, the band runs and the settling run.
     - High
     - Allocation from per-run CPU time, about 150 CPU-minutes with structural cuts; make check at most 180 in
       any case; 120 stays the aim. Done: every bench prints its CPU time against its allocation (cpu_s and
       cpu_allocation_s); the faults moved to short benches (DR-29). Not done: the one corner chain, the
       transistor run's ten cycles, the settling run's larger step, the router's effort.
     - clean-clone .ci/run with each bench's printed CPU time
     - Missed: the clean-clone .ci/run of 88c607a took 425 CPU-minutes and 3800 s for make check (SIGNOFF PASS),
       and that of 53a1589, with the codes shared, 444 and 4081 s, against 180 and the aim of 120. In the run of
       88c607a only the bands, idle, synth and logic benches kept within their allocations: the vco bench took
       980 to 1108 CPU-s a point against 400, the loop bench 2143 to 2234 a corner against 540, the model bench
       1026 to 1322 against 240, the flow bench 2634 against 1500 (open item ci_time).
   * - DR-29
     - The logic's codes are derived again by the loop, model, pump and refstop benches and by the pump and
       band-bits faults at every corner: about 150 CPU-s each in the pump bench, 286 to 365 s of refstop's 405 to
       494 s.
     - High
     - The pump's slip and the band bits' slip are caught by rows that need no codes. Done: the pump fault fails
       cp_idle, the enabled pump's current into vctrl with no pulse at code 3 (idle bench, the characterisation's
       DC deck); the band-bit fault fails band_carry, the model's step from band 7 to band 8 over the lock window
       (bands bench, two bands characterised); the layout fault fails synth_setup, the synthesised netlist timed
       before layout (synth bench). The pump and refstop benches derive the codes once a corner and run, the
       later one copying the first one's, since the locked rows name the loop, pump and refstop benches apart.
       The loop bench keeps its own at 3 ps.
     - the faults' runs in the clean-clone log
     - Done for the faults: the faults check of the clean-clone .ci/run of 88c607a took 126 s, against 1240 s in
       the run of 5e4f31d, and caught all four, with cp_idle at 44.7 to 84.8 µA against at most 100 nA,
       band_carry at −20.9 to −27.9 % against at least 2 %, and synth_setup at −1.24 ns. The product met the
       three rows: 1.89 to 2.86 nA, 3.33 to 4.51 % and 0.215 ns. The codes were not shared in that run, since
       sign-off names each bench in its netlist's first line and the key held it; in the clean-clone .ci/run of
       53a1589 the refstop bench copied the pump bench's codes at each corner and took 198 to 206 CPU-s a corner,
       against 439 to 469, with the same figures. The loop bench still derives its own at 3 ps.
   * - DR-30
     - The plan let the divider's rows run at three corners, but the worst div_margin is at ss, −40 °C (1.839
       against 1.935 at ss, 125 °C), since the ring is fastest cold at every process.
     - High
     - The divider stays at six points; its tap run is to be cut to each range's ends and changes.
     - vco bench at six points
     - The divider runs at six points in the vco bench, as before; its tap run is not cut yet.
   * - R2-2
     - The buffer bench toggles the gate against a clean 5.5 GHz source, so the converter's duty error is left
       out. At 47 % duty from es_vco_d2s the short phase is 85.5 ps, and 18 ps lost in the gate and buffer leaves
       67.5 ps while the bench prints 73 ps.
     - Medium
     - The buffer bench drives es_clkgate from es_vco through es_vco_d2s, set to 5.5 GHz by band and vctrl at each
       corner, and measures the same 16 gate phases.
     - buffer bench, gate_pulse
     - Met. The buffer bench runs the ring through es_vco_d2s at 5.5 GHz (band and vctrl set at each corner) and
       gives a shortest phase at clk_out of 82.5 ps at tt, 82.7 ps at ss and 83.3 ps at ff, against 70 ps, with
       no glitch or runt over the 16 enables and 16 disables (single runs of the buffer bench, schematic). The
       converter's duty error is in it, but its short phase is the low one, 85.2 to 86.3 ps rather than the 47 %
       duty assumed here, and the gate and buffer take 2.5 to 3 ps of it. With the gate's latch clocked on the
       wrong phase in a copy, the bench gave 28.0 ps with 16 glitches at tt and the row missed.
   * - R2-3
     - A reference pause of 1 µs during GAIN adds about 625 fdiv counts to a window timed in reference cycles. The
       span reads about 725 instead of 100, CHECK still passes and the trim takes the lowest current, so the
       bandwidth falls below 6 MHz with no error.
     - High
     - In SEARCH and GAIN any run of 8 fdiv edges without a reference edge discards the counts and restarts
       SEARCH.
     - logic bench, a case that pauses the reference during GAIN
     - Passed in the logic bench of the sign-off run: in the pause_in_gain case a 1 µs pause in the first gain
       window is followed by SEARCH and a new lock, with a gain count of 170 against 170 undisturbed and trim 0
       against 0. The directed testbench of es_ctrl pauses the reference during SEARCH, where the search restarts
       and locks in the right band (same run as DR-6).
