# Ring noise: a uniform 1 ps step made the ring's phase wander

**Symptom.** A single kick of 0.5 fC into xvco.a0p at tt (schematic, band 7, 0.3375 V, trap) was read against
the period fitted before it. With the step held at 1 ps (tran 1p 8n 0 1p) the edges wandered by +-30 fs about
the fitted grid, with a period of about ten cycles, before and after the kick; the kick's shift read 460 to
520 fs depending on the cycle.

**Cause.** Not isolated. A cubic crossing read gave the same wander, so it is in the run's waveform, not in
the interpolation. Its period matches a uniform 1 ps grid sliding past the 199.9 ps period by a tenth of a step
each cycle, so trap's phase error most likely follows the grid's position in the cycle. With a 2 ps largest
step the truncation-error control places the steps alike in every cycle.

**Fix.** The noise runs use a 2 ps largest step, with 1 ps PWL points from 5 ps ahead of each kick to 35 ps
past it, and read crossings with a four-point inverse interpolation.

**Shown by.** The same kick with a 2 ps largest step: the edges sit within 1 fs of the grid before the kick and
settle to 495 fs within two cycles after it. In the bench runs the crossings fit the kicked grid to 0.37 fs rms
(tt) and 0.54 fs (ss).
