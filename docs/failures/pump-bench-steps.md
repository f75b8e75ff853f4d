# Pump bench: step control of the front-end runs

**Symptom.** Single decks of the pump bench's front end (kit buffers, PFD, pump, bias, filter, tuning stage as
load; ref and fb from PWL sources at 250 MHz):
- At tt a 4 ps limit took 85 s of CPU for 11 cycles.
- With the default tolerances, any limit of 10 ps or more stopped with "timestep too small" at ff, -40 C,
  some 54 ps after the first or a later ref edge, on the ref buffer's input (n_m0_g, or the source node with a
  1 kOhm source resistance). Points written every 10 ps after each source edge did not stop it at ff.
- Gear at 50 ps ran at ff but read 10 % more charge a cycle than trap at 1 ps.
- A seed's zero-charge phase from one cycle at the nominal zero and the nominal slope read -31.6 ps at seed 11,
  where the phase really lies near -96 ps.

**Cause.** Not established for the stops: the failing step is the first one after the ref buffer's output edge,
when the PFD's reset chain switches at 0.1 V/ps at ff, -40 C. The one-step estimate fails because the charge
against phase bends under mismatch (failure note on the dummy node's offset).

**Fix.** trtol = 1 and reltol = 5e-4 with a 50 ps limit and trap, plain PWL edges, and the operating point by
source stepping alone (gminsteps = 0: gmin stepping always failed and cost 2 to 3 s a run). Each seed runs each
code at three offsets about its nominal zero, and the worst seed is refined by single cycles until its zero lies
within 0.5 ps of a measured cycle.

**Shown by.** Against a 1 ps limit (default tolerances) on the same 7 cycles, the zero-charge phase moved by 0.10 ps
at tt and 0.17 ps at ff, and the charge's slope by 0.1 % on either side (single decks, 21 and 28 s of CPU against
139 and 144 s). The pump bench then ran at tt, ss and ff.
