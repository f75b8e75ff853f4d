# es_lf: precharge not settled at the count window at ss, 125 C

**Symptom.** The lf bench at ss (0.665 V, 125 C, R and C x1.2) gave lf_settle_mv = 5.6 against the
1 mV limit. At 128 ns the C1 node was 5.6 mV above its final V_mid (it passed the level and was
still returning), 2.9 mV short of V_lo and 4.9 mV short of V_hi. The same bench at tt gave 0.33 mV.

**Cause.** The buffer tails and its x6 output mirror are fed from ipre, which falls to 14 uA at ss
(V_x / R_b with V_x at 0.20 V and R x1.2), while the load grows to 23 pF. Slew rate and
transconductance both fall by about a third. The overshoot at V_mid points to a second pole near
the loop's crossover as well. The split between the two was not measured.

**Fix.** Not yet made. The next steps are a larger output ratio or tail for the buffer, and an AC run
of the follower into 23 pF at ss to place its second pole.

**Shown by.** Not yet shown. The row stays open at ss.
