# es_lf: precharge not settled at the count window at ss, 125 C

**Symptom.** The lf bench at ss (0.665 V, 125 C, R and C x1.2) gave lf_settle_mv = 5.6 against the
1 mV limit (5.21 mV in the clean-clone CI run of 6e4e445). At 128 ns the C1 node was 5.6 mV above its
final V_mid (it passed the level and was still returning), 2.9 mV short of V_lo and 4.9 mV short of
V_hi. The same bench at tt gave 0.33 mV.

**Cause.** The buffer tails and its x6 output mirror are fed from ipre, which falls to 14 uA at ss
(V_x / R_b with V_x at 0.20 V and R x1.2), while the load grows to 23 pF. Read off the waveforms, the
precharge slewed at about 4 mV/ns and then settled with a time constant of 29 ns (15 ns at tt). The
levels also missed the target node by 8 to 9 mV at V_lo and V_hi, a loop gain of about 12.

**Fix.** The input devices have 16 fins, so they run in weak inversion and leave each tail more
headroom, and the output mirror is x8 with 32-fin, 40 nm devices (100 uA quiescent at tt). The
attempts on the way are in the notes on the feedback taken before the output switch, the tails'
headroom and the x6 mirror.

**Shown by.** The lf bench at ss (schematic, run alone) gave lf_settle_mv = 0.0897; tt 0 and ff 0. The
precharge draws 82 uW at ss, 115 uW at tt and 162 uW at ff while pre = 1, against 68, 93 and 133 uW
before.
