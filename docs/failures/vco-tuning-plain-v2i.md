# es_vco: a plain V-to-I stage leaves the tuning bent

**Symptom.** With the loads' current set to (vdd - vctrl) / R alone (op-amp V-to-I, ideal amplifier, band 7, tt,
staircase of the vco bench), band 7 fell from 6.05 GHz at V_lo to 4.91 GHz at V_hi with a local gain of 8 GHz/V
near V_lo and 1.0 GHz/V near V_hi. At ss, -40 C the frequency even rose again above 0.41 V.

**Cause.** The current falls 2.1 times across the window, and the ring's frequency is far from linear in the load
current: flat below about 150 uA a load, steep around 200 uA, flattening again above 300 uA. A current that spans
2.1 times crosses all three regions.

**Fix.** The loads carry a fixed part, (vdd / 2) / r_centre, plus the tuned part, so that the current moves only
about 12 % either side of the ring's steep region (es_vco_v2i). Both parts scale with vdd / R. In exact current
sweeps at tt, ss 125 C and ff -40 C that scaling kept the window's current on the steep region, so one law serves
the three corners (local gain within 5 % of the window's chord in bands 0, 7 and 15).
