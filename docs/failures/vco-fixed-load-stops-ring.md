# es_vco: 1.6 times the capacitance stops the ring at high load current

**Symptom.** With 300 ohm degeneration, the band fins scaled 1.6 times and 470 fixed fins a side (to bring the
degenerated ring's 8 GHz back to 5 GHz), the ring stopped below vctrl = 0.23 V at tt and below 0.28 V at ss,
-40 C, and the tuning inside the window was almost flat (band 7 at tt: 3.94 to 3.83 GHz). Band runs with the
V-to-I stage, bands 0, 7 and 15.

**Cause.** The steep, linear part of the ring's frequency against the load current is a balance of the loads
against the input pair at the ring's own swing. With much more capacitance at the same currents the swing
collapses at high current before that region is reached.

**Fix.** 600 ohm degeneration, band fins 1.3 times the former sizes and 78 fixed fins a side, chosen from
exact current sweeps (an ideal current into one load's diode) at tt, ss 125 C and ff -40 C. The steep region
moved to about 200 uA a load and the bands still cover 4.37 to 5.5 GHz with some 6 % margin at both ends.
A fixed fin tied to vdd counts about twice a band fin behind its decoder's minimum driver, which the first sizing
had not allowed for.
