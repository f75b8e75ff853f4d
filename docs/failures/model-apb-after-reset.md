# es_model: first register write after reset lost

**Symptom.** The first cold starts through the Verilated es_ctrl locked every ratio near 5 GHz. A cold start
at N = 22 on the test parameters locked at the vctrl of N = 20. A read-back of NINT after writing 22 gave 20,
while NFRAC, written next, read back correctly.

**Cause.** The model released presetn and started the first APB transfer at the next pclk edge. The pclk
domain leaves reset through its two-flop synchroniser, so the first write landed while the register block
was still held in reset.

**Fix.** After releasing presetn the model waits 100 ns (ten pclk periods) before the first transfer, as a
processor does after a reset. The lock time still counts from the release.

**Shown by.** `es_model calibrate` on the test parameters then gives band 9 at N = 22 and band 5 at N = 17.6,
each locked at the vctrl of its own ratio.
