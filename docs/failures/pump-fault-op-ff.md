# Pump fault: no operating point at ff in the faulty copy

**Symptom.** The clean-clone CI run of d5523ca ended in SIGNOFF FAIL: in the faults check, the copy with the
planted pump fault (cp_ub_stack_on_vctrl) gave no reference spur at ff, so no item of ref_spur went from pass to
fail. Its model characterisation stopped in the PFD deck (gmin and source stepping went to nan at the reference
buffer's input, ff, −40 °C), and once that passed, one mismatch seed of the pump bench found no operating point by
source stepping, gmin stepping or a 4 ps step.

**Cause.** With ref, fb and rst low the PFD's latches have several DC solutions, and the fault's extra path from
vctrl moves the Newton start far enough that the stepping methods fail at the coldest corner.

**Fix.** The PFD characterisation deck (benches/model/pfd.sp) starts the detector idle with .ic on its outputs, as
the refstop deck does; its figures at tt, ss and ff are unchanged to five digits (the CI run's decks rerun with
it). The pump bench's seeds try gmin stepping, then source stepping with 100 MΩ in place of 1 GΩ on every node,
before the finer step (benches/pump/deck.sh), and each retry says so in the bench's log. A first fix retried the
characterisation's decks with source stepping alone; the .ic replaced it.

**Shown by.** The pump bench on the faulty copy at ff (with the retry of the characterisation): −23.6 dBc, missed as
the fault needs, with seed 3 taking the 100 MΩ retry; the PFD deck of that copy at ff with the .ic converges on
the first method, and the whole pump bench on that copy at ff after the change (no characterisation retry) gives
−27.3 dBc, missed as the fault needs (a single signoff sim run). The faults check of the clean-clone CI run of 2b5e730, with the retry and before the .ic, caught
all three faults; no whole run has been made with the .ic.
