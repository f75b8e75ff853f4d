# es_cp: icp pin left open

**Symptom.** The first run of the pump bench (tt, 25 C) gave 3 to 15 nA at every trim code instead of
35 to 105 uA, and the pump drew only the bias current from the supply.

**Cause.** The terminating diode and every mirror gate were drawn on an internal net named `ng`, so the
`icp` port reached nothing and the whole pump had no reference current.

**Fix.** The diode `Nd` and all mirror and tail gates now sit on the `icp` port itself.

**Shown by.** The pump bench at tt: 36.1 uA at code 0, 56.0 uA at code 3 and 101.8 uA at code 7 at
vctrl = 0.35 V (schematic).
