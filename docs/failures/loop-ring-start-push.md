# Loop: the ring's start-up pushed vctrl 6 mV off its preset

**Symptom.** In the loop bench at tt, the vctrl that gave 5.000 GHz in 3 ns open-loop runs gave 5.009 GHz in a
13 ns run, 1.6 mV away in vctrl. vctrl itself jumped from its preset of 0.2942 V to 0.3005 V within 8 ps of the
start and then relaxed toward the C1 node with the R-C2 time constant of 6.5 ns.

**Cause.** With `uic` the ring's nodes start at 0 V. As they rise in the first picoseconds, the gate-drain
capacitance of the 384 fins of PMOS load, whose gates sit on vctrl, pushes about 5 fC into the 0.9 pF of C2.

**Fix.** Each open-loop run measures the push (vctrl 20 ps after the start less its initial value) and the mean
vctrl over the frequency window. The later runs start vctrl that far below the C1 node, so that both meet at the
preset, and the preset search works on the mean vctrl.

**Shown by.** At tt the long open-loop run then held a mean vctrl 0.07 mV from the preset and gave 5.0000 GHz,
0.10 mV from the target.
