# es_cp: sources run out of headroom at ss, 125 C

**Symptom.** The pump bench at ss (0.665 V, 125 C) gave 24.5 % up/down mismatch at code 7 with
vctrl = 0.55 V (up 61.3 uA, down 78.4 uA) and 8.2 % at code 0 with vctrl = 0.15 V. At 0.35 V every
code matched within 0.4 %.

**Cause.** At 0.665 V the up source and its switch have only 0.115 V at vctrl = 0.55 V, and the down
source the same at 0.15 V. Both enter the linear region, and the replica loop cannot raise a source
that is already in the linear region.

**Fix.** Not yet made. Options are wider sources (lower saturation voltage), wider steering gates, and
a replica amplifier with more gain, which helps only while the sources stay saturated.

**Shown by.** Not yet shown. The row stays open.
