# Output buffer shortened the high phase at ss

**Symptom.** The first cut of es_outbuf (nfin 4/4 then 16/16, N/P) was run in benches/gate_dev/gate_ss.sp (ss
0.665 V, 125 C, 5.5 GHz, 16 enable and 16 disable phases). The shortest high phase of out was 78.1 ps against a
ck high phase of 91.7 ps. At tt the same buffer gave 88.1 ps. The limit of 70 ps was still met, but 13.6 ps of
the 20.9 ps that the gate and buffer may lose was gone before the converter's duty error was counted.

**Cause.** The 16-fin output stage drove the 40 fF load with slow edges (20-80 % rise 58.6 ps and fall 43.7 ps
at ss, measured with en held high). With equal N and P fins the PMOS is the weaker device at ss and 125 C, so
the rising edge of out crossed vdd/2 later than the falling edge and the high phase shrank.

**Fix.** The stages were widened and skewed to the PMOS by 4:3. The first stage is now 6/8 and the output stage
24/32. With en held high, out high minus ck high is within +0.2 to +1.7 ps at tt, ss 125 C, ss -40 C, ff -40 C
and ff 125 C, with 20-80 % edges of 20 ps at tt and 30 ps at ss.

**Shown by.** benches/gate_dev/gate_ss.sp after the change gives a shortest high phase of 91.66 ps and a
shortest low phase of 89.85 ps over 191 gated pulses (transistor simulation, ss 0.665 V, 125 C).

The development decks later became the buffer bench. Driven from the ring through es_vco_d2s at 5.5 GHz, the
shortest phase is the low phase, 82.7 ps at ss 125 C (buffer bench, schematic): the converter's low phase is
85.2 ps there, and the gate and buffer take 2.5 ps more of it.
