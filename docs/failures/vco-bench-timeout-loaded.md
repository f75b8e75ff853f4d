# vco bench: time-out at -40 C in a whole sign-off run

**Symptom.** In the whole sign-off run, the vco bench at -40 C did not finish within its 30 minutes at any of
the three corners, so the oscillator rows there had no figure. At 125 C it took 1158 to 1653 s.

**Cause.** The ring is now loaded as in es_pll (both converters, es_mmd at modulus 20, es_clkgate and
es_outbuf into the spine's 30 fF), so each band's run carries the divider's devices, and the sign-off ran the
model, loop and vco benches side by side with four ngspice runs each on 8 cores (load about 20). Band runs at
-40 C took up to 490 s each, two at a time.

**Fix.** The bench's time-out is 60 minutes. The run time itself is not reduced yet: the whole sign-off of one
wire load took about 51 minutes before its faults, against the 30-minute aim (open item ci_time).

**Shown by.** Not yet shown in a whole sign-off run; the three -40 C runs were repeated alone after it.
