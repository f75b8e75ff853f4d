# es_mmd bench: runs 40 times slower with kit buffers on p

**Symptom.** With the p bits driven through kit buffers (BUFx2_ASAP7_75t_L) the 4.8 ns run at tt, 25 C, 5 GHz,
modulus 20 did not finish in 5 minutes; a 0.3 ns run took 9216 Newton iterations for 474 time points
(19 a point, 80 points rejected). With ideal sources on p, or with a buffer on p0 alone, it took 3 a point.

**Cause.** Not isolated. The iterations fell to 3 a point when the absolute current tolerance was raised from
1 pA to 100 pA, so some node settles to within leakage-sized currents only slowly; the buffers on p1..p4 feed
the slower cells, whose stack nodes float longest.

**Fix.** The divider benches set `.option abstol=1e-10 vntol=1e-5` (a Newton tolerance on branch currents; the
nA leakage of the floating nodes is still computed). The same 0.3 ns run: 529 iterations, 0.8 s.
