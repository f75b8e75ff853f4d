# Ring noise: the kicked run stopped at its own stop time

**Symptom.** benches/noise/ring.sh at tt (schematic, band 7, 0.3375 V, 20 pairs of kicks 3 cycles apart)
failed in the kicked run with "timestep too small" at 26.3024 ns, node xbuf0.n_m0_g (a band-bit buffer), a
few femtoseconds before the run's stop. The same deck with 24 pairs had run through.

**Cause.** The kick source's last PWL point lay at the stop time, written with 15 digits, while the stop on
the tran line was printed with 10. The two breakpoints fell within a rounding error of each other, and the
step collapsed between them.

**Fix.** es_noise writes the source's last point 100 ps past the stop and prints the stop with 15 digits.

**Shown by.** The same run at tt then reached its stop (40 kicks read, 136 s of CPU), and the run at ss (band
11, 0.2914 V, the sign-off's own header and netlist) did too.
