# Loop: the model's phase step at tt too slow, 30 % from the transistor run

**Symptom.** The loop bench at tt (schematic, band 7, trim 0, N = 20, 60 ps step) gave agreement_pct 30.2
against 20. The transistor run crosses zero after cycle 11 and reaches -16.0 ps at cycle 20; the model crosses
after cycle 14 and reaches -6.6 ps. Its first four cycles fall by 3.6, 5.3, 6.0 and 6.1 ps against 4.6, 6.7, 7.4
and 7.7 ps in the transistor run: the model's loop gain is some 25 % low.

**Looked at.** Each change was run in the model against the same transistor phase file, from the model's own
lock vctrl.

| change | lock vctrl | Kvco there | agreement |
|---|---|---|---|
| none: 11-point table, straight pieces | 0.3054 V | 2.52 GHz/V | 30.2 % |
| monotone cubic, same points, lock on the cubic | 0.3031 V | 2.49 GHz/V | 29.6 % |
| monotone cubic, lock still from straight pieces | 0.3054 V | 2.37 GHz/V | 123 % |
| band 7 from 0.227 to 0.37 V every 10 mV, straight pieces | 0.3029 V | 2.51 GHz/V | 34.1 % |
| the same points, monotone cubic | 0.3027 V | 2.50 GHz/V | 29.2 % |
| 30 mV steps across the window, monotone cubic | 0.3031 V | 2.50 GHz/V | 29.3 % |
| the characterisation with 31 mV steps (13 levels), straight pieces | 0.3052 V | 2.51 GHz/V | 30.7 % |
| the same, monotone cubic, lock on the cubic | 0.3031 V | 2.50 GHz/V | 29.3 % |
| PFD reset 30 or 70 ps, PFD or divider delay +-10 ps, release +-0.5 ns | | | 29.1 to 29.2 % |

The 10 mV points came from a band-7 staircase of 4 ns windows; the 0.75 ns windows of the characterisation
read the same frequencies within 0.2 MHz. A monotone cubic through points 30 mV apart stays within 1.3 MHz
of them, where the 61 mV steps of the old table were up to 9.7 MHz off near V_lo.

**Cause.** Not the table. Two things outside it:
- The oscillator of the characterisation runs 10.4 to 12 MHz (0.2 %) faster than the whole loop's ring at the
  same vctrl (0.2986 V: 5.0106 against 5.0002 GHz). So the model locks 4 mV higher on the curve, where the
  tuning has flattened from 2.8 to 2.5 GHz/V (DR-9). A 0.9 pF capacitor on vctrl in the band deck moved the
  frequency by 0.2 MHz only: the filter's load is not the cause. Moved 11 MHz down as a test (not a fix), the
  model locks at 0.2985 V with 2.77 GHz/V and agrees within 21.8 %.
- The pump and PFD have a static phase offset that the model lacks: the settling run ends at -4.1 ps after
  100 cycles. A test current of -35.5 nA (that offset at 35.5 uA) brings the model to 16.7 %, and to 8.9 % with
  the frequency moved as well. The PFD deck with vctrl held at 0.35 V measures a mean pump current of -8.5 nA at
  code 0 and +49 nA at code 4 at zero phase error: the offset depends on the code and on vctrl.

**Fix.** In part. The characterisation lays its staircase with steps of at most 31 mV across the window (13
levels against 11; es_char staircase --max-step). The model's tuning as a monotone cubic (Fritsch-Carlson
slopes), so that the local gain is continuous and the lock point lies on the same curve (the chord had put it
2.4 mV high), needs the linear view's lock vctrl solved on the same cubic: the one without the other starts the
step off lock, as the third row shows, so both go in together. The 0.2 % was the band deck's missing wire
estimates on the ring's nodes (failure note "Characterisation: the band deck's ring ran 0.2 % fast"): with them
the loop bench at tt has the model lock 3.2 mV above the preset, not 7.0 mV, and agreement_pct moved only from
33.0 to 32.2 (model correction 88.7 % against the transistor run's 72.4 %).

The PFD deck of the characterisation was then run by hand at that run's code 0 with vctrl held at its preset
(0.2985 V) and the pump's current saved: at zero phase offset the mean current is -1.3 nA, the leak alone, and
with fb 30 ps late, 30 ps early and 60 ps late the charge per cycle is 37.0, 34.4 and 35.9 uA times the offset,
within 5 % of the DC table's 35 uA. So the pump and PFD have neither the static offset that the test current
stood for nor a dynamic gain above their DC current, and the settling run's -4.3 ps end is not a pump offset.
In the model a test current of -35.5 nA still gives 20.5 % and -50 nA 15.6 %, but only as a stand-in for
whatever makes the transistor loop faster. Still open: why the transistor run's loop gain stands some 25 %
above the model's. The ring's response to a fast vctrl step was looked at next (band 7 at tt, vctrl from 0.2985
to 0.3085 V in 20 ps through the band deck's 100 ohm, 1 ps step limit): the period moves from 199.910 to its
new 200.899 ps within three periods, the first two 0.93 and 0.11 ps longer than that, so a step adds about
0.1 ps of phase per mV at once on top of the static gain. For a 2.3 mV jump of vctrl from a 60 ps pump pulse
that is some 0.24 ps, against the 1 ps a cycle by which the transistor run leads the model: too small alone.

The differences of the first four cycles (1.0, 1.4, 1.4 and 1.6 ps a cycle) are nearly constant, which reads
more like a frequency offset of some 300 ppm between the model's start and the transistor run's than like a
ratio of loop gains. The loop bench at ss with the same changes agrees with that: there the model locks
0.77 mV above the preset, and the model started from the preset itself agrees within 6.5 %
(agreement_at_preset_pct) where the model from its own lock point gives 36.6 %. At tt the same two give 94.5
and 32.2 %, so neither start is right at both corners. A scan of the model's start (vctrl and the C1 node
together, es_model step and agree against the same two transistor runs) gives its best agreement, 4.3 % at tt
and 6.5 % at ss, with the start some 0.7 mV below the model's own lock point at both corners, where the ring
runs 350 ppm (tt) and 650 ppm (ss) fast; 1 mV either way moves the figure by 40 to 55 points. The transistor
run's vctrl at the release stands 0.38 mV (tt) and 0.55 mV (ss) above its preset, and its open-loop runs put
5 GHz at about 0.24 mV above the preset, so the transistor run does not start fast: the 0.7 mV stands for
something the model lacks, not for the start state. The cause stays open for the ring and pump redesign.

**Hazard met.** Editing characterise.sh in place while a bench ran it made the running bash read the new text
from its old offset, mid-line. A script that may be running is replaced by a rename, never rewritten.

**Shown by.** The loop bench at tt after the staircase change (schematic, with the pump's own change of the same
hour): characterisation 289 s, agreement_pct 34.2; the transistor run now crosses zero after cycle 10 and
reaches -17.2 ps. Against that run the model gives 33.9 % from the old 11-level table, 34.2 % from the 13-level
one, 32.9 % with the cubic and its lock point, and 20.4 % with the test current for the static offset as well.
