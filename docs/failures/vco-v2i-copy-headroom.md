# es_vco_v2i: the current copies lose their headroom

**Symptom.** With 1.2 kOhm degeneration the diode that the copies feed sat at vbp = 0.07 to 0.13 V, and the
loads received 6 % less than the legs' current, less toward vctrl = 0 (DC sweep of es_vco_v2i into six loads
held at 0.35 V, tt, ss 125 C and ff -40 C). A quarter-size diode (16 fins, 2.4 kOhm) then made the ring run
15 % fast with a third of its tuning span (band runs, tt).

**Cause.** The degeneration's drop and the loads' Vsg leave little of 0.7 V for the NMOS copies. The quarter-size
diode has a quarter of the transconductance, so the ring's swing coupled into vbp through the loads' gate-drain
capacitance is four times larger and rectifies into a higher mean load current.

**Fix.** 600 ohm degeneration in the loads and a full-size diode (one load's 64 fins and 600 ohm), fed by copies
four times the legs' sinks. vbp now sits at 0.15 to 0.25 V, and the band runs agree with the exact current sweeps
within 0.3 %.
