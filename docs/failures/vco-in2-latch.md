# es_vco: ring latched when the skewed pair was as strong as the input pair

**Symptom.** With the in2 PMOS pair as wide as the in1 NMOS pair (8 fins each, 3 fins cross-coupled), the
three-stage ring stopped in a static state once vctrl passed 0.35 V: stage 0 held both outputs high
(0.56 V and 0.51 V) and the other stages sat at fixed levels. Seen in a transient of the ring alone with
ideal band lines, tt, 25 C, vctrl stepped 0 to 0.7 V.

**Cause.** Each stage takes in2 from two stages back, so the in2 paths form a second ring running the other way
with two crossings, which is an even ring. It holds a DC state when the in2 transconductance exceeds the in1
transconductance plus the output conductance. At high vctrl the loads are off, the common mode falls, and the
PMOS gm grows while the NMOS gm shrinks.

**Fix.** The in1 pair is now far stronger than the in2 pair (64 fins against 4), and the active-inductor NMOS
holds the common mode when the loads are off. The final cell oscillates at every vctrl point in every band at
tt 25 C (ring transient with ideal band lines, and the osc bench at band 15).
