# Loop: the preset search stalled 0.29 mV from the target

**Symptom.** In the loop bench at tt, the secant steps on short open-loop runs came to rest 0.29 mV from the
target: the fourth and fifth runs, presets 0.29880 and 0.29879 V, both gave 4.99909 GHz, and the bench stopped
after five runs.

**Cause.** The secant worked on the mean vctrl of each run while it set the preset. The mean sits a nearly fixed
fraction of a millivolt from the preset, as the ring's start-up push relaxes into the filter, so each step aimed
the preset where the mean should be and fell short by the same offset. The first four runs also started without
the push compensation, so their mean and preset differed by more than the later ones.

**Fix.** A 0.1 ns run first measures the push at the start value. Every preset run then starts vctrl that far
below the C1 node, and the secant works on the preset itself. The mean vctrl serves only the settling run's
fitted oscillator table.

**Shown by.** The next run at tt reached 0.17 mV from the target in four secant steps, and its long run at that
preset gave 5.0001 GHz.
