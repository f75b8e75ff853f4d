# es_vco_v2i: slow start and slow settling in the band runs

**Symptom.** The band runs start with uic. With a 2 pF filter on the mid-supply divider and 200 fF on the
amplifier outputs, the centre leg took over 60 ns to reach its current and the amplifiers 3 to 7 ns to start
(es_vco_v2i transient into six loads, tt and ss -40 C); the bands read 15 % fast. With the start mended, the first
level in the window (V_lo) still read a local gain 10 to 25 % high at ss 125 C, since the tuning amplifier left
saturation from the rail-side level only 0.3 ns before the window began.

**Cause.** The amplifiers slew their compensation capacitors from 0 V on the tail current alone, and at vctrl
below about 0.15 V the tuning leg's sink is in its triode region, so the amplifier's output sits at its limit.

**Fix.** No filter capacitor on the divider (10 kOhm each), 50 fF compensation with 40 uA of tails, an .ic of
0.32 V on both amplifier outputs in the band deck and the loop deck, and 0.5 ns of settling at each staircase level
with a 0.6 ns window (es_char staircase). The V_lo reading at ss 125 C is then within 3 % of a run settled for
1 ns.
