# es_vco: the first current sweeps misplaced the ring's linear region

**Symptom.** Sweeps that fed the loads' diode through an NMOS copy of an ideal V-to-I stage put the ring's
steepest, most linear region near 265 uA a load at tt. A law centred there (the ideal current into the diode,
exactly) gave a local gain that rose 1.6 times from V_lo to V_hi (band 7, tt: 1.17 to 1.83 GHz/V).

**Cause.** The copy's drain sat at vbp, some 0.2 V below the leg it copied, so the current it delivered was lower
than the leg current used as the sweep's axis, most of all at high current.

**Fix.** The sweeps were rerun with an ideal current straight into the diode (exact current axis). They placed the
linear region at about 165 uA with 1.2 kOhm degeneration and 200 uA with 600 ohm, and the law fitted on them
matched the band runs.
