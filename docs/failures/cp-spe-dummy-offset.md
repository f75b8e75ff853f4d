# es_cp: static phase error under mismatch from the dummy node's offset

**Symptom.** The pump bench (`signoff sim signoff/euphony.toml pump --corner X`, schematic, 16 seeds of
delvtrand = 15 mV / sqrt(nfin) on every device) gave a static phase error of up to -95.6 ps at code 0 and
-62.7 ps at the trimmed code 3 at tt, -87.9 and -64.8 ps (code 4) at ss and -106.1 and -66.2 ps (code 3) at ff,
each at seed 11, with a spread (one sigma) of 27 to 30 ps at code 0 and 20 ps at the trimmed code, against the
specification's 10 ps stretch row. Without mismatch the zero-charge phase is -6.9 to -7.2 ps at code 0 and -1.1 to
-3.2 ps at the trimmed code.

**Cause.** Under mismatch the up and down sources' currents differ by a few uA, and while both idle the
difference flows into the dummy follower, whose output resistance puts dum tens of mV from vctrl (at worst over
the seeds 67 mV at tt and 91 mV at ss; 44 mV below vctrl at seed 11 at tt). Each pulse first moves its source node
(sp or sn) from dum's level to vctrl's, and that charge comes from vctrl. At seed 11 at tt the loss is about 2.6 fC
a cycle, which the loop must return with an UP pulse that long: 96 ps at code 0 (26 uA) and 62 ps at code 3
(41 uA), in the ratio of the two currents. Near the zero the charge's slope against phase is also only some 7 uA
instead of the 26 uA of Icp, since a short UP pulse spends itself bringing sp up to vctrl.

**Fix.** None yet. A follower with a lower output resistance (more tail current or a second gain stage), or a
loop that trims the idle difference out of dum, would cut the offset. The stretch row stays missed.

**Shown by.** Not yet: the pump bench's spe_ps and spe_dum_offset_mv after such a change.
