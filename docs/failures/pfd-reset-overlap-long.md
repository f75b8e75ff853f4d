# es_pfd: reset overlap longer than 60 ps

**Symptom.** With fb 100 ps behind ref, the dn pulse (the reset overlap) was 98 ps on the first
cycle of a 20 ns run of the detector alone (tt, 25 C, 2 fF loads), against the 40 to 60 ps of the
architecture.

**Cause.** The reset path had three l = 40n delay inverters after the nand, on top of the nand, nor,
driver, clear and output delays, and the arm and fire nodes each fight a weak keeper as they switch.

**Fix.** A single l = 20n inverter now sits between the nand and the nor. The same first-cycle
figure fell to 78 ps.

**Shown by.** The refstop bench at tt, with the pump as load and ref and fb aligned, measured 49.8 ps
(up) and 55.0 ps (dn) in steady state at 160 ns. The 78 ps figure comes from the first cycle after
the operating point and was not rechecked in steady state alone.
