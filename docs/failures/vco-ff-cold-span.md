# es_vco: band 15 spans under 7 % at ff, -40 C

**Symptom.** At ff 0.735 V, -40 C, band 15 covers 10.279 to 10.918 GHz over [V_lo, V_hi], a span of 6.2 %
against the 7 % that the band overlap needs with spread and step. At ss 125 C the same band spans 21.7 %
(5.137 to 6.251 GHz). Both come from ring transients with ideal band lines and the final sizes.

**Cause.** The tuning comes from the PMOS loads running below threshold at V_hi. The subthreshold slope is
steepest at -40 C and the fixed pull-up is strongest at ff, so the loads lose their share of the pull-up
there. The same effect makes the gain 3.5 times larger at ss 125 C than at ff -40 C, more than the pump trim's
3.0x range.

**Fix tried.** Load fins from 36 to 64 raised the ff -40 C span from 6.1 % to 7.5 % in one sizing, but the
core length that then restored ss -40 C coverage brought it back to 6.2 %. Not fixed. At ff -40 C the top
bands no longer overlap: band 13 covers 9.060 to 9.683 GHz, band 14 9.644 to 10.275 GHz and band 15 10.279 to
10.918 GHz. That is 6 % of a band's width between bands 13 and 14, and a 4 MHz gap between bands 14 and 15.
These frequencies lie above 5.5 GHz, so coverage holds, but the overlap row fails there.
