Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan.
They worked concrete cases through it by hand and by short calculations, and no circuit was simulated for that
review. Its faults are DR-1 to DR-6. A second reading of the plan against the specification, also by hand, found
R2-1 to R2-3 before the logic was built. The first closed loop was then reviewed in the same way, from its
netlists, its benches and the waveforms and logs of its sign-off run, with short pump, PFD and filter decks and
linear loop calculations to show each case. Its faults are DR-7 to DR-12. Every fault was checked against the
numbers of the design it was found in, the design was changed or the change was planned, and no limit was eased.

The table keeps each case once. The last column gives what the covering test shows now and names the run. The
sign-off run is the whole ``signoff run signoff/euphony.toml`` of this release with one wire load, on 8 cores,
and every block figure in it comes from the schematic. Its model bench runs the model on the block measurements
of the same run at each corner. The logic bench closes its loops around the model with the tt parameter file of
an earlier model bench run, kept with the tests. A case whose test has not run says so, and a fix that is not
made yet is marked as planned.

That sign-off run found no operating point for the pump's characterisation deck at ff and for the lf bench at
tt, and it stopped the vco bench at −40 °C at its 30-minute limit, so several cells below say "no figure" for
it. Those decks now give every node a 1 GΩ path to ground and the vco bench has 60 minutes. Each bench was then
rerun alone at the corner it had missed (``signoff sim``, schematic): the model bench at ff gave a reset to lock
of 10.77 µs, bandwidth 3.94 to 30.0 MHz and phase margin 47.9° (both missed), spread 0.5002 % over 8191.7
cycles with no loss of lock and 4 bring-up cases; the loop bench at ff met every lock row (step 60.0 ps,
reduction 71.4 %, count error 0, 5.0008 GHz, settled 3.65 ps) with dum 0.42 mV and pbu 0.02 mV from their
operating point at the release and a model agreement of 24.2 % (missed); the lf bench at tt gave 0.33 mV with
levels 0.227 and 0.471 V; the vco bench at −40 °C met every oscillator row at tt (24.4 % least overlap) and
missed the overlap at ff (−0.8 % between bands 14 and 15).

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
     - vco bench, sign-off run, over the window that es_lf makes in the same run (DR-10): at 125 °C the least
       overlap is 65.0 % at tt, 76.7 % at ss and 47.9 % at ff, met. At −40 °C the bench gave no figure at any
       corner, because it had not finished its sixteen bands when its 30-minute limit stopped it; reruns of the
       bench alone at −40 °C gave 24.4 % at tt (met), −0.8 % at ff between bands 14 and 15 and, with the band runs
       on gear integration (534 s), −55.5 % at ss, where the low bands tune the wrong way above 0.30 V (missed;
       the ring's rework is planned). The clean-clone CI run with gear band runs gave 10.4 % at ff, −40 °C, but
       bands 14 and 15 rerun at a 1 ps step give about −2 % (missed): the bench's 3 ps step, some 32 steps a cycle
       at 10 GHz, is too coarse there, and a finer step for the fast corner is planned. The model bench of
       the sign-off run (model on schematic block measurements) made 442 cold starts over N = 17.6 to 22, spread off
       and on, at tt and again at ss, with no CAL_RANGE and no failure to lock (dr1_cal_range 0, dr1_no_lock 0). It
       gave no figure at ff, because the pump's characterisation finds no operating point at ff, −40 °C. In the
       logic bench of the same run (model with the Verilated logic, tt parameters) the calibration_range case ends
       in ERROR with CAL_RANGE and passes. In a development run of the directed testbench of es_ctrl (same run as
       DR-6), a target above band 8's window locks in band 9.
   * - DR-2
     - At ss, N = 22 in band 15 the oscillator passes the divider's limit, edges are dropped, vctrl runs to the
       rail and WAIT_LOCK never exits.
     - High
     - Every divider stage is rated to 1.1 times the oscillator's highest frequency at every corner and
       temperature. WAIT_LOCK has a time-out back to SEARCH, then ERROR with CAL_LOCK.
     - vco bench, div_margin at the six points, and a model case at ss, N = 22, started with vctrl at the fast
       rail
     - vco bench, sign-off run: div_margin 1.82 at tt, 1.59 at ss and 1.66 at ff, all at 125 °C, met. No figure at
       −40 °C (see DR-1). The model case (model bench, sign-off run): at N = 22 from the fast rail the loop locks
       after 10.8 µs in band 9 at tt and in band 14 at ss, and after an upset to 0 V it locks again within 10.4 µs,
       with no ring cycle dropped by the divider (dr2_lock_us, dr2_relock_us). No figure at ff (see DR-1). The logic
       bench of the same run passes its lock_timeout case: with the ring drifting slow or fast, the first try times
       out to SEARCH after 3.99 µs and the second ends in ERROR with CAL_LOCK.
   * - DR-3
     - At ss and ff over N = 17.6 to 22 the trimmed bandwidth leaves 6 to 12 MHz, because the gain count is short
       and taken at the integer ratio.
     - High
     - The gain is counted at modulus 8 with the modulator held (about 100 counts). The trim compares 8 S r^k with
       G N using the fractional N, and the crossover is centred in the window common to the three corners.
     - model bench, bandwidth and phase margin at N = 17.6, 17.95, 18.95, 20, 21.95 and 22 at every corner
     - Missed in the model bench of the sign-off run. Over the six ratios the bandwidth is 4.59 to 17.9 MHz and the
       least phase margin 54.7° at tt, and 11.9 to 16.9 MHz with 50.1° at ss, against 6 to 12 MHz and 55°. The count
       itself holds: S moves by at most 2 counts as the count phase is swept, and no trim code changes (dr3_s_spread
       2, dr3_code_changes 0, at tt and ss). The bandwidth misses because the tuning curve bends inside the window
       (DR-9) and the trim stays at code 0 (DR-8). No figure at ff (see DR-1).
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
       33.9 ns at ss into C1 + C2.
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
       cores loaded by the sign-off's own parallel benches.
   * - DR-6
     - When the reference stops, DN is held for about 70 ns, C1 moves 0.1 to 0.3 V and the open gate passes a slow
       clock. If the ring stops at a rail, REF_LOST never fires.
     - High
     - A missing-edge detector in the fdiv domain disables the pump, resets the PFD (port rst) and closes the gate
       within one reference period. The monitor runs on pclk and flags a stopped oscillator. The ring oscillates
       with vctrl at either rail.
     - refstop bench (C1 moves under 20 mV before en falls), vco bench at vctrl = 0 and vdd, and a model
       reference-lost case (frequency held within 1 %, relock and gate reopened after the reference returns)
     - refstop bench, sign-off run: the C1 node moves 4.19 mV at tt and 1.95 mV at ss before en falls, met. No
       figure at ff, because the bench finds no operating point at −40 °C. vco bench at the rails, same run: at 125
       °C no band stops at vctrl = 0 or vdd at any corner (osc_rail_stops 0), and at −40 °C there is no figure (see
       DR-1). The model case (model bench, same run) holds the frequency within 0.44 % at tt and 0.65 % at ss and
       locks again 1.42 µs after the reference returns, but misses the one reference period for closing the gate
       when the reference stops low: 4.09 ns at tt and 4.12 ns at ss after the first missing edge, against 4 ns
       (dr6_passed 0). A reference that stops high is caught in 2.00 ns. The logic bench's reference_lost case fails
       on the same point (4.089 ns, 2 failed checks) and passes its other checks. In a development run the directed
       testbench of es_ctrl (tb_es_ctrl_smoke in Icarus, behavioural oscillator, 29 of 29 checks) passes its looser
       check: pump off, PFD reset and gate closed within 12 ns of the stop, HOLDOVER with REF_LOST, and relock
       without a new search after the reference returns.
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
       and 3.66 ps); the agreement was 32.7, 36.9 and 20.004 %, still missed.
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
     - Not shown. The ring and the pump are as reviewed. In the model bench of the sign-off run the trim chose code
       0 at all six ratios at tt and at ss, outside 1 to 6. No figure at ff (see DR-1).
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
     - Missed in the model bench of the sign-off run. With the lock point near V_lo and near V_hi the bandwidth is
       7.50 to 16.9 MHz with a least phase margin of 55.7° at tt (seven ratios), and 14.6 to 16.9 MHz with 50.2° at
       ss (six ratios) (dr9_bw_min_mhz, dr9_bw_max_mhz, dr9_pm_min_deg). The ring and the gain count are as
       reviewed. No figure at ff (see DR-1).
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
       trim 0 at tt, band 12 and trim 0 at ss and band 2 and trim 2 at ff, and the lock runs used them.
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
     - Missed. The whole sign-off run of this release took 4870 s (81 minutes) on 8 cores, with the machine loaded
       by the sign-off's own parallel benches and by development runs beside it, against the 30-minute aim. No run
       on an idle machine or a clean clone was made. Of the 4870 s, the spec check took 3059 s and the faults check,
       which reruns the model bench in a copy, 1811 s. The vco bench took 1283 s at tt, 1158 s at ss and 1653 s at
       ff, all at 125 °C, and at −40 °C its 30-minute limit stopped it at every corner (osc_wall_s). The model bench
       took 845 s at tt and 733 s at ss, almost all of it characterisation (838 and 729 s), and ran 1626 s at ff
       before it stopped (model_wall_s, char_wall_s). The loop bench took 2214 s at tt and 1836 s at ss (bench_s).
       Of these, the characterisation took 1214 and 1039 s, the preset search 358 and 245 s, the transistor run 636
       and 547 s and the settling run beside it 573 and 542 s. At ff it ran 1363 s before it stopped. The lf and
       refstop benches print no wall time, and their ngspice runs took 918 s (lf, ss) and 615 and 627 s (refstop, tt
       and ss). The 20-cycle transistor run now takes 547 to 636 s, where the 40-cycle run of the previous sign-off
       run took 2078 to 2447 s. The loop bench's characterisation, which repeats the model bench's at the same
       corner, is now its longest step. Since then the band runs use gear integration, which ended the vco bench
       at ss, −40 °C in 534 s alone on an idle machine, where trap's step collapsed and it took 2560 s (see
       docs/failures/vco-band-trap-step-collapse.md). The whole .ci/run on a clean clone of that commit, on an
       otherwise idle 8-core machine, then took 3415 s (2819 s for the rows, 504 s for the faults): its benches ran
       side by side at a load of 17 to 20, the vco bench took 1142 to 2133 s a point (osc_wall_s), the model bench
       807 to 1321 s (model_wall_s) and the loop bench 1264 and 1484 s at ss and tt (bench_s), of which the
       characterisation took 806 to 1034 s. Since then the loop bench characterises every band on the seven
       points that the logic and the gain at V_mid read, refines the chosen band on the 31 mV staircase and takes
       its codes and start from that refined table, the band runs take the loop bench's tolerances, and the loop
       bench's runs go ahead of the other benches' block runs in priority. The whole .ci/run on a clean clone of
       4d5cc11 then took 2276 s (38 minutes: 1810 s for the rows, 364 s for the faults) on an otherwise idle
       8-core machine: the vco bench took 884 to 1121 s a point, the model bench about 575 s and the loop bench
       677 to 903 s, of which 177 to 228 s characterisation and refinement. The loop bench at ff starts some 15
       minutes in and ends the rows. The vco bench on seven levels was tried and reverted, since it read a
       dying ring as running at ss, −40 °C (docs/failures/vco-seven-levels-ss-cold.md), and longer step limits
       stopped the lf and settling runs (docs/failures/bench-step-limits.md). A second clean-clone run, of
       7f96453 with the same figures, took 2501 s (1934 s for the rows, 447 s for the faults). Still missed: the
       sign-off of one wire load takes 36 to 40 minutes against 30.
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
     - Passed in the logic bench of the sign-off run (model with the Verilated logic, tt parameters): the cycle_slip
       case, with the ring 0.3 % slow and 0.3 % fast in LOCKED, sets LOL and leads to SEARCH, never to HOLDOVER. In
       the faults check of the same run, the planted fault that takes a slip for a lost reference left 4 cases
       passed, against at least 5, so the logic_cases row failed as it should. The directed testbench of es_ctrl
       (same run as DR-6) also passes its slip checks.
   * - R2-2
     - The buffer bench toggles the gate against a clean 5.5 GHz source, so the converter's duty error is left
       out. At 47 % duty from es_vco_d2s the short phase is 85.5 ps, and 18 ps lost in the gate and buffer leaves
       67.5 ps while the bench prints 73 ps.
     - Medium
     - The buffer bench drives es_clkgate from es_vco through es_vco_d2s, set to 5.5 GHz by band and vctrl at each
       corner, and measures the same 16 gate phases.
     - buffer bench, gate_pulse
     - Not run. The buffer bench is not built. es_clkgate and es_outbuf alone gave 88.7 ps at worst from a clean
       5.5 GHz source (development decks at five corner and temperature points, schematic), a figure that leaves
       out the converter's duty error.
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
