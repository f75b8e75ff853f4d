# Loop: the preset missed at ss and ff after the tuning stage was split

**Symptom.** In the clean-clone CI run of 151345e the loop bench stopped at ss and ff with "the preset is 0.74 mV
(ss) and 0.55 mV (ff) from the target after 3 long runs". The 3 ns preset runs put the ring at 5.0001 GHz, while
the 15 ns long run from the same vctrl gave 4.9985 GHz. At tt the long run came within 0.22 mV and the bench
passed, but the model's lock vctrl sat 2.6 mV from the transistor preset, against 0.22 mV before the split.

**Cause.** The runs start the ring's tuning stage from uic with its amplifiers' outputs ga and gc at 0.32 V, a
value kept from the stage before the split. The split stage's operating points are 0.373 to 0.395 V (ga) and
0.269 to 0.303 V (gc) at the three corners' lock points (es_vco_v2i .op at each lock vctrl), and gc now drives two
192-fin devices from the four-fin centre amplifier, so the loads' current was still settling tens of ns into the
runs. The filter resistor added to it: until the timer ran out, Rf joined the fixed diode to the capacitor that
the replica was still charging, and its current pulled the fixed part by up to 0.3 %.

**Fix.** ga and gc start at 0.384 and 0.286 V in the loop, band and level decks, and Nwf keeps Rf off the fixed
diode until the timer runs out. With these the long run at ff came within 0.22 mV, but at ss the short runs near
the target still read the ring 0.56 mV faster than the long run, and the long runs' secant, which took those short
runs in, stalled on the long runs' own error. The long runs' secant now starts from the four wide runs alone.

**Shown by.** The loop bench at ss and ff, each run alone on the fixed design (results in the review table's
DR-16 row).
