# es_vco_v2i: the filtered fixed bias did not start in the band runs

**Symptom.** With 5 pF from vbf to vdd and 1 MOhm from the fixed diode, the ring ran at 3.77 GHz in band 8 at
tt, 0.337 V, against 5.20 GHz for the landed stage (benches/noise/tune.sh, its ring-level run, 2.2 ns from uic).
vbf sat at 0.87 V and the fixed loads were off.

**Cause.** Under uic the supply steps from 0 V with the capacitor's start voltage across it, so vbf began 0.7 V
above its .ic. Even from the right start the gate node, some 1 kOhm under 5 pF, takes 5 ns to settle, as long as
a whole band run, and a real supply step would leave it wrong for microseconds.

**Fix.** Until a start-up timer (3 MOhm, 100 fF) runs out, a switch ties vbf to the fixed diode, the capacitor
is off vbf and a replica diode charges it; then the capacitor closes onto vbf. The closing switch's channel noise
reaches the loads unfiltered: at 8 fins it added 11.2 nV/rtHz, at 96 fins some 3 nV/rtHz.

**Shown by.** The ring-level run at tt read 5.175 GHz and a mean level of 0.312 V, against 5.201 GHz and 0.311 V
for the landed stage. A transient of es_vco_v2i into the six held loads from uic (development deck, not kept)
settled vbf within 2 ns; the filter closed at 0.20 us at tt, 0.29 us at ss and 0.12 us at ff with vbf moving by
0.55, 0.36 and 0.85 mV.
