# es_lf: ipre pin left open

**Symptom.** With pre = 1 the filter stayed near 0.07 V while the target node sat at 0.35 V (tt, 25 C,
filter alone with an ideal 20 uA into ipre); the output stage never turned on.

**Cause.** The ipre diode and the tail, step-current and bias mirrors were drawn on an internal net
named `nb`, so the buffer tails carried no current.

**Fix.** The diode `Nip` and every mirror gate now sit on the `ipre` port.

**Shown by.** The same run settled to 0.318 V at 19 ns and the bench then ran through its three levels.
