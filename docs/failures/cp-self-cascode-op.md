# Pump: no operating point at ff, -40 C and in the lf bench after the self-cascodes

**Symptom.** In the sign-off run after the dummy follower and the replica amplifier were self-cascoded, the
pump deck of the characterisation found no operating point at ff, -40 C (every node nan, gmin and source
stepping failed), so the model and loop benches stopped at ff. The lf bench at tt, which holds es_cp beside
es_lf and es_bias, failed the same way and gave no figure; before the change it gave 0.33 mV.

**Cause.** The self-cascoded amplifiers add high-impedance internal nodes whose DC solution the Newton
iteration does not reach from the all-zero start. The pump deck's 100 GOhm node shunts were too weak to help.

**Fix.** Both decks give every node a 1 GOhm path to ground (`.option rshunt=1e9`), as the loop bench's
operating point already did. The shunts add about 0.03 uW to the lf bench's off draw and a few nA to the pump's
leakage figures.

**Shown by.** The pump deck at ff, -40 C read all 40 points; the lf deck at tt gave a precharge error of
0.33 mV with levels 0.2268, 0.3490 and 0.4708 V, as before the change (single-deck runs of the sign-off run's
own files).
