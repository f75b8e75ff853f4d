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
last sign-off run and the development run of the model bench at tt both took their block figures from the
schematic. The logic bench closes its loops around the model with the model's test parameter file, not with a
corner's. A case whose test has not run says so, and a fix that is not made yet is marked as planned.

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
     - vco bench, last sign-off run, over vdd / 2 ± 0.125 V (see DR-10): 23.7 % at tt −40 °C and 72.3 % at tt 125
       °C, met. 58.7 % at ff 125 °C, met. −10.1 % at ff −40 °C, missed, because bands 14 and 15 leave a gap. No
       figure at ss, because band 0 stops at V_hi at 125 °C. The model bench's development run at tt made 442 cold
       starts over N = 17.6 to 22, spread off and on, with no CAL_RANGE and no other failure to lock
       (dr1_cal_range 0, dr1_no_lock 0). The sweep has not run at ss or ff. The logic's CHECK passes in the
       directed testbench of es_ctrl (same run as DR-6): a target above band 8's window locks in band 9, and a
       ring too slow for the target in every band ends in CAL_RANGE.

       .. result pending: DR-1
   * - DR-2
     - At ss, N = 22 in band 15 the oscillator passes the divider's limit, edges are dropped, vctrl runs to the
       rail and WAIT_LOCK never exits.
     - High
     - Every divider stage is rated to 1.1 times the oscillator's highest frequency at every corner and
       temperature. WAIT_LOCK has a time-out back to SEARCH, then ERROR with CAL_LOCK.
     - vco bench, div_margin at the six points, and a model case at ss, N = 22, started with vctrl at the fast
       rail
     - vco bench, last sign-off run: 1.73 at tt and 1.51 at ff at worst, met. No figure at ss, because the vco
       bench stops on band 0 before the divider runs. The divider bench alone divides correctly to at least 12.4
       GHz at ss (schematic). The model case has run only at tt, in the model bench's development run, where N =
       22 from the fast rail locked in band 9 after 10.8 µs (dr2_lock_us). The WAIT_LOCK time-out passes in the
       directed testbench of es_ctrl (same run as DR-6), ending in ERROR with CAL_LOCK after two searches.

       .. result pending: DR-2
   * - DR-3
     - At ss and ff over N = 17.6 to 22 the trimmed bandwidth leaves 6 to 12 MHz, because the gain count is short
       and taken at the integer ratio.
     - High
     - The gain is counted at modulus 8 with the modulator held (about 100 counts). The trim compares 8 S r^k with
       G N using the fractional N, and the crossover is centred in the window common to the three corners.
     - model bench, bandwidth and phase margin at N = 17.6, 17.95, 18.95, 20, 21.95 and 22 at every corner
     - Missed at tt in the model bench's development run: bandwidth 4.64 to 21.5 MHz and phase margin 50.9° at
       worst over the six ratios. The count itself holds, with S moving by 2 counts as the count phase is swept
       and no trim code changing (dr3_s_spread 2, dr3_code_changes 0). The bandwidth misses because the tuning
       curve bends inside the window (DR-9). ss and ff have not run.

       .. result pending: DR-3
   * - DR-4
     - In every SEARCH and GAIN step vctrl is still moving when the count starts, and at ss V_hi lies outside the
       pump's compliance, because a current-fed resistor string precharges 24 pF with a 0.25 to 0.43 µs time
       constant.
     - High
     - es_lf precharges through a unity-gain transistor buffer (under 20 ns into 23 pF). V_mid = vdd / 2 comes
       from a divider and the step from ipre R_step, so the step still scales with V_x / R.
     - lf bench at every corner: precharge error at the start of the count window under 1 mV, and the levels
       inside the window
     - lf bench, last sign-off run: at tt 0.33 mV with V_lo 0.227 V and V_hi 0.471 V, met. At ss 5.63 mV, missed,
       with V_lo 0.226 V and V_hi 0.435 V, met. No figure at ff, because the bench finds no operating point at −40
       °C.
   * - DR-5
     - A 40 ps step leaves 3 to 7 ps after 40 cycles, plus offsets, and a 100-cycle transistor run takes over 30
       minutes a corner.
     - Medium
     - Two runs: a settling run of at least 100 cycles with behavioural oscillator and divider fitted at the
       corner, and a short transistor run started near lock with a phase step.
     - loop bench, end_error_ps of the settling run with the trim forced one step low and the preset 1 mV off,
       with the run times printed
     - Settling run, last sign-off run: 2.94 ps at tt, 2.18 ps at ss and 2.46 ps at ff, met, each with the preset
       1 mV off. The trim was one code low only at ff (2 for 3), because at tt and ss the chosen code was already
       the lowest. The transistor and settling runs took 2280 and 963 s at tt, 2078 and 998 s at ss, and 2447 and
       904 s at ff on 8 cores. These runs started from the state that DR-7 describes.
   * - DR-6
     - When the reference stops, DN is held for about 70 ns, C1 moves 0.1 to 0.3 V and the open gate passes a slow
       clock. If the ring stops at a rail, REF_LOST never fires.
     - High
     - A missing-edge detector in the fdiv domain disables the pump, resets the PFD (port rst) and closes the gate
       within one reference period. The monitor runs on pclk and flags a stopped oscillator. The ring oscillates
       with vctrl at either rail.
     - refstop bench (C1 moves under 20 mV before en falls), vco bench at vctrl = 0 and vdd, and a model
       reference-lost case (frequency held within 1 %, relock and gate reopened after the reference returns)
     - refstop bench, last sign-off run: 4.2 mV at tt and 1.95 mV at ss, met. No figure at ff, because the bench
       finds no operating point at −40 °C. vco bench at the rails: tt and ff oscillate in every band. No figure at
       ss, because band 0 stops. The model case at tt (model bench, development run) held the frequency within
       0.44 % and relocked 1.42 µs after the reference returned, but missed the one reference period for closing
       the gate: 4.09 ns after the first missing edge of a reference that stops low (dr6_passed 0). The logic
       bench's reference_lost case fails on the same point (4.15 ns). The directed testbench of es_ctrl
       (tb_es_ctrl_smoke in Icarus, behavioural oscillator, 29 of 29 checks) passes its looser check: pump off,
       PFD reset and gate closed within 12 ns of the stop, HOLDOVER with REF_LOST, and relock without a new search
       after the reference returns.

       .. result pending: DR-6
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
     - Not shown yet. The lock runs of the last sign-off run started from the inconsistent state, so the
       closed-loop figures of the datasheet carry the false charge. No run of the rebuilt loop bench has finished
       yet. In its development run at tt, the operating point solved for the release puts dum 1.3 to 1.5 mV from
       vctrl with pbu at 0.412 V.

       .. result pending: DR-7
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
     - Not shown. The ring and the pump are as reviewed. In the model bench's development run at tt the trim chose
       code 0 at all six ratios, outside 1 to 6.

       .. result pending: DR-8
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
     - Missed at tt in the model bench's development run: with the lock point near V_lo and near V_hi (seven
       ratios) the bandwidth is 7.50 to 20.6 MHz and the phase margin 52.0° at worst (dr9_bw_min_mhz,
       dr9_bw_max_mhz, dr9_pm_min_deg). The ring and the gain count are as reviewed.

       .. result pending: DR-9
   * - DR-10
     - At ss the vco bench judges coverage and overlap over 0.2075 to 0.4575 V, while the precharge makes 0.226 to
       0.435 V (16 % narrower). The band-0 stop at 125 °C was seen at 0.4575 V, outside the real window.
     - Medium
     - The vco bench measures the precharge levels that es_lf makes in its own run and judges the window between
       them.
     - vco bench at every corner and both temperature ends
     - Not shown yet at ss. The vco bench of the last sign-off run took V_lo and V_hi as vdd / 2 ± 0.125 V. The
       rebuilt bench measures the levels in its own run. Its development run at tt judged 0.217 to 0.481 V at
       −40 °C, with an overlap of 24.4 %, and 0.247 to 0.452 V at 125 °C, with 65.0 %. ss has not run.

       .. result pending: DR-10
   * - DR-11
     - The loop bench picks the trim from a nominal table (35 to 105 µA), the pump's netlist stated 33 to 100 µA
       and the pump bench measures 36.1 to 101.8 µA. The transistor run never uses the trim that the logic would
       choose, because there is no single source for Icp by code and no logic in the lock runs.
     - Medium
     - The pump current by code is measured in the same run, and the lock runs take band and trim from the logic's
       own search and gain count (model or es_ctrl). The pump's netlist no longer states a current table.
     - loop bench, which prints the band and code that the logic chose, and a transistor run that uses them
     - Not shown yet. The lock runs of the last sign-off run took band and trim from the loop bench's own search
       and its nominal table. In the development run of the rebuilt loop bench at tt, band 7 and trim 0 came from
       the logic's search and gain count through the model, and no lock run has finished yet.

       .. result pending: DR-11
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
     - Not shown yet. The last clean-clone sign-off run took 68 minutes on 8 cores, and it has not been rerun.

       .. result pending: DR-12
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
     - Passed in a development run of the logic bench: the cycle_slip case, with the ring 0.3 % slow and 0.3 %
       fast in LOCKED, sets LOL and leads to SEARCH, never to HOLDOVER. The planted fault that takes a slip for a
       lost reference fails this case. The directed testbench of es_ctrl (same run as DR-6) also passes its slip
       checks.

       .. result pending: R2-1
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
     - Passed in a development run of the logic bench: in the pause_in_gain case a 1 µs pause in the first gain
       window is followed by SEARCH and a new lock, with the gain count within 4 counts and the trim within one
       code of the undisturbed run. The directed testbench of es_ctrl pauses the reference during SEARCH, where
       the search restarts and locks in the right band (same run as DR-6).

       .. result pending: R2-3
