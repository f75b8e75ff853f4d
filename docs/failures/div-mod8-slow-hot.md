# es_mmd: modulus 8 wrong below 3.5 GHz at ss 125 C

**Symptom.** Transistor runs at ss, 0.665 V, 125 C, modulus 8 (p4 = 0, extension holding the last cell):
fdiv periods of 12 input periods instead of 8 at 2.5 GHz (4 of 4 checked) and at 3.0 GHz (3 of 5);
correct at 3.5 and 4.4 GHz. Moduli 15 and 28 were correct at 2.5 GHz in the same corner, and all three
were correct at every frequency tried at tt, ff and ss -40 C. One run at 2.427 GHz, modulus 15, stopped with
"timestep too small" at the bench's kit clock inverter.

**Cause.** Not yet isolated. The failure needs a long clock period and heat, which points at a TSPC node that
floats for several nanoseconds in the held state of the extension (the last cell's outputs, or the third
cell's, whose clocks have phases of several input periods) and leaks away at 125 C.

**Fix.** Not done. In operation modulus 8 is used only in GAIN, at the chosen band (4.37 GHz and up), where it
divides correctly; the fix is a keeper on the floating outputs of es_mmd_ext and the third cell, or static
gates there, and a bench row at the oscillator's lowest frequency.
