# es_cp: static phase error under mismatch from the dummy node's offset

**Symptom.** The pump bench at tt (`signoff sim signoff/euphony.toml pump --corner tt`, schematic, 16 seeds of
delvtrand = 15 mV / sqrt(nfin) on every device) gave a static phase error of up to -95.7 ps at code 0 and
-62.5 ps at the trimmed code 3 (seed 11), with a spread (one sigma) of 28 and 20 ps over the seeds, against the
specification's 10 ps stretch row. Without mismatch the zero-charge phase is -7.2 and -3.1 ps.

**Cause.** Under mismatch the up and down sources' currents differ by a few uA, and while both idle the
difference flows into the dummy follower, whose output resistance puts dum tens of mV from vctrl (67 mV at worst
over the seeds, 44 mV below vctrl at seed 11). Each pulse first moves its source node (sp or sn) from dum's level
to vctrl's, and that charge comes from vctrl. At seed 11 the loss is about 2.6 fC a cycle, which the loop must
return with an UP pulse that long: 96 ps at code 0 (26 uA) and 62 ps at code 3 (41 uA), in the ratio of the two
currents. Near the zero the charge also grows by only 7 uA a ps instead of 26, since a short UP pulse spends
itself bringing sp up to vctrl.

**Fix.** None yet. A follower with a lower output resistance (more tail current or a second gain stage), or a
loop that trims the idle difference out of dum, would cut the offset. The stretch row stays missed.

**Shown by.** Not yet: the pump bench's spe_ps and spe_dum_offset_mv after such a change.
