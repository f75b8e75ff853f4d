# Loop: no preset at ff, -40 C from the coarse table's lock vctrl

**Symptom.** In the clean-clone CI run with the loop bench's characterisation on the seven-point staircase, the
loop bench at ff stopped with "no preset within 0.2 mV after 6 runs". The logic's calibration through the model
chose band 2 and trim 2 (as the fine table had done before) with a lock vctrl of 0.3145 V. The four open-loop
runs at 0.3025 to 0.3265 V gave 4.959 to 4.941 GHz, all below 5 GHz and on a stretch only -0.9 GHz/V steep; the
secant through the two nearest of them proposed 0.2579 V, which gave 5.082 GHz, and then proposed the same
0.2579 V five times more.

**Cause.** Two faults. The coarse table of band 2 has no point between V_lo and V_mid - 30 mV, and the tuning
bends inside that gap at ff, -40 C, so its lock vctrl was some 45 MHz (1 %) off: the start was too far for the
preset search. The refinement of the band ran beside the preset search, so its better lock point came too late
to be used. And the secant picked the nearest point in frequency and the next nearest 5 mV from it, which after
the overshoot were still the two flat points: it never used the point past the target.

**Fix.** The loop bench refines the chosen band first and calibrates again on the refined table; the codes and
the lock vctrl of that calibration start the preset search (and should it choose another band, that band is
refined too). The secant keeps to the bracket: where points lie on both sides of the target and the secant
does not land inside the middle 90 % of the closest two, the straight line between those two gives the preset
(es_steps test with this run's five points). The refinement now stands in the bench's chain before the preset
search.

**Shown by.** The loop bench rerun alone at ff (`signoff sim`, schematic): the coarse table put the lock at
0.3145 V, the table with band 2 refined at 0.2828 V, and the first secant step after the four side-by-side runs
found the preset at 0.2798 V, 0.11 mV from 5 GHz. The transistor run then gave a 73.6 % reduction, count error
0 and 5.0009 GHz, the settling run 3.66 ps, and the model agreed within 20.0 %. That run still stopped while
printing its figures: the long run repeated the preset's vctrl on the other side of 5 GHz, and the bracket of
two points at one vctrl gave an infinite slope. A bracket narrower than the secant's 5 mV spacing is now left
to the secant (es_steps test with that run's six points).
