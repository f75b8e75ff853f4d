Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan.
Each finding below was worked as a concrete case through the plan and was checked against its numbers; nothing
in this table was simulated at the time of the review. The plan was then changed, and no limit was eased. The
current result of each test is kept in the review status page of the documentation.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - At ss, 125 C and N = 21.5 no band's lock window holds the target, so a cold start ends in CAL_RANGE on a
       legal ratio. Binary-weighted fins give equal period steps, which grow to 6 to 7 % at the fast end.
     - High
     - The band code is decoded into 15 thermometer fin groups of geometric size (equal relative steps of about
       4.9 %). The window is 0.25 V wide and each band spans about 7 %. Overlap is judged over the window that
       the corner's own precharge makes, and CHECK needs both the target and 0.995 of it inside the counts.
     - vco bench, osc_overlap at all six corner and temperature points; model cold-start sweep (not built)
   * - DR-2
     - At ss, N = 22 in band 15 the oscillator passes the divider's limit, edges are dropped, vctrl runs to the
       rail and WAIT_LOCK never exits.
     - High
     - Every divider stage is rated to 1.1 times the oscillator's highest frequency at every corner and
       temperature. WAIT_LOCK has a time-out back to SEARCH, then ERROR with CAL_LOCK.
     - vco bench, div_margin; model case ss, N = 22 from the fast rail (not built)
   * - DR-3
     - At ss and ff over N = 17.6 to 22 the trimmed bandwidth leaves 6 to 12 MHz, because the gain count is short
       and taken at the integer ratio.
     - High
     - The gain is counted at modulus 8 with the modulator held (about 100 counts), the trim compares 8 S r^k with
       G N using the fractional N, and the crossover is centred in the window common to the three corners.
     - model bench, bandwidth and phase margin rows (not built)
   * - DR-4
     - In every SEARCH and GAIN step vctrl is still moving when the count starts, and at ss V_hi lies outside the
       pump's compliance, because a current-fed resistor string precharges 24 pF with a 0.25 to 0.43 us time
       constant.
     - High
     - es_lf precharges through a unity-gain transistor buffer (under 20 ns into 23 pF), V_mid = vdd / 2 from a
       divider and the step from ipre x R_step, so the step still scales with V_x / R.
     - lf bench at every corner: precharge error at the count window's start under 1 mV, levels inside the window
   * - DR-5
     - A 40 ps step leaves 3 to 7 ps after 40 cycles, plus offsets, and a 100-cycle transistor run takes over
       30 minutes a corner.
     - Medium
     - Two runs: a settling run of at least 100 cycles with behavioural oscillator and dividers fitted at the
       corner, and a 40-cycle transistor run started near lock with a phase step.
     - loop bench: end_error_ps with the trim forced one step low and the preset displaced 1 mV; run times printed
   * - DR-6
     - When the reference stops, DN is held for about 70 ns, C1 moves 0.1 to 0.3 V and the open gate passes a slow
       clock. If the ring stops at a rail, REF_LOST never fires.
     - High
     - A missing-edge detector in the fdiv domain disables the pump, resets the PFD (port rst) and closes the gate
       within one reference period. The monitor runs on pclk and flags a stopped oscillator. The ring oscillates
       with vctrl at either rail.
     - refstop bench (C1 moves under 20 mV before en falls); vco bench at vctrl = 0 and vdd; model
       reference-lost case (not built)

Second round
------------

A second reading of the plan and the specification found the cases below. They were worked by hand and were
not simulated. Each held for the plan as written, so each rule now stands in the description of the part it
concerns and in the open items until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R2-1
     - In LOCKED with auto-relock, the ring stuck 0.3 % slow at the end of its band slips a cycle. Two reference
       edges then fall between two fdiv samples, the reference toggle reads unchanged and the missing-edge
       detector enters HOLDOVER. The reference is running, so CLOSE and WAIT_LOCK follow and the lock detector
       declares lock again. The fabric gets bursts of clock, LOL stays clear and no band is searched again.
     - High
     - After the detector fires, the pump stays off while the reference is watched for a few fdiv periods. A
       running reference sets LOL and takes the loss-of-lock path (SEARCH with auto-relock). Only a reference
       that stays silent leads to HOLDOVER.
     - logic bench, a case with the ring held 0.3 % slow in LOCKED (logic not built)
   * - R2-2
     - The buffer bench toggles the gate against a clean 5.5 GHz source, so the converter's duty error is left
       out. At 47 % duty from es_vco_d2s the short phase is 85.5 ps, and 18 ps lost in the gate and buffer leaves
       67.5 ps while the bench prints 73 ps.
     - Medium
     - The buffer bench drives es_clkgate from es_vco through es_vco_d2s, set to 5.5 GHz by band and vctrl at each
       corner, and measures the same 16 gate phases.
     - buffer bench, gate_pulse (bench not built)
   * - R2-3
     - A reference pause of 1 us during GAIN adds about 625 fdiv counts to a window timed in reference cycles. The
       span reads about 725 instead of 100, CHECK still passes and the trim takes the lowest current, so the
       bandwidth falls below 6 MHz with no error.
     - High
     - In SEARCH and GAIN any run of 8 fdiv edges without a reference edge discards the counts and restarts
       SEARCH.
     - logic bench, a case that pauses the reference during GAIN (logic not built)
