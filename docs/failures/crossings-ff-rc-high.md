# Crossings: V_lo and the band overlap with fast devices and R and C 20 % high

**Symptom.** make crossings on commit 6f0b4d9 (docs/crossings.md): at ff devices, 0.735 V, −40 °C with R and C
20 % high the lf bench gave V_lo 0.2134 V against at least 0.22 V, and the vco bench a least band overlap of
−25.3 % against at least 10 %, so adjacent bands leave gaps. Every row held at the other three crossings.

**Cause.** The mid level's diode runs on a copy of ipre, which falls as R rises, so V_mid falls 15 mV there while
the step, a ratio of two resistors, holds. es_vco_v2i's tuned current is vctrl over a resistor and falls as 1/R,
while the band step set by the load fins does not, so each band's span over the window shrinks below the step at
the fast corner, where the overlap was already the smallest (23.3 % at ff, 125 °C).

**Fix.** Not made yet; the case stands in the open items. A mid-level diode fed from a current that does not
follow R, and a tuned current or band step that track each other over R, are the candidates.
