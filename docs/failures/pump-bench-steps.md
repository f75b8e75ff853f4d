# Pump bench: step control of the front-end runs

**Symptom.** Single decks of the pump bench's front end (kit buffers, PFD, pump, bias, filter, tuning stage as
load; ref and fb from PWL sources at 250 MHz):
- At tt a 4 ps limit took 85 s of CPU for 11 cycles.
- With the default tolerances, any limit of 10 ps or more stopped with "timestep too small" at ff, -40 C,
  some 54 ps after the first or a later ref edge, on the ref buffer's input (n_m0_g, or the source node with a
  1 kOhm source resistance). Points written every 10 ps after each source edge did not stop it at ff.
- Gear at 50 ps ran at ff but read 10 % more charge a cycle than trap at 1 ps.
- With trtol = 1 and reltol = 5e-4 at 50 ps the nominal runs went through at every corner, but runs of a
  faulty pump with 0.4 to 1 ns between ref and fb stopped the same way at tt, and at ff, -40 C 5 of the 16
  mismatch seeds and one refinement stopped 55 ps after the first ref edge; 4 of those seeds had no operating
  point by source stepping alone.
- A seed's zero-charge phase from one cycle at the nominal zero and the nominal slope read -31.6 ps at seed 11,
  where the phase lies near -96 ps.

**Cause.** Not established for the stops. Newton fails even at 1e-22 s steps, so the step's size is not the
cause. The failing node is always the ref buffer's input; a likely reason, not tested, is its first stage (NM0),
whose drain is on VSS in the kit's netlist and which swaps drain and source as its output swings past 0 V. The one-step estimate fails because the charge
against phase bends under mismatch (failure note on the dummy node's offset).

**Fix.** trtol = 1 and reltol = 5e-4 with a 50 ps limit and trap, plain PWL edges, and the operating point by
source stepping alone (gminsteps = 0: gmin stepping always failed and cost 2 to 3 s a run). A run that still stops
is run again at a 4 ps limit. Each seed runs each code at three offsets about its nominal zero, and the worst seed
is refined by single cycles until its zero lies within 0.5 ps of a measured cycle.

**Shown by.** The nominal zero-charge run at tt (two codes, two cycles) against a 1 ps limit with the default
tolerances: zero-charge phase -7.19 against -7.58 ps at code 0 and -3.12 against -3.42 ps at code 3, slope within
0.9 %, in 5.2 s of CPU against 66 s. A faulty pump's stopped runs went through at 4 ps in 25 and 50 s, and the
pump bench ran whole at tt, ss and ff; the retries at 4 ps take the bench at ff to 806 s of CPU against 368 s at
tt.
