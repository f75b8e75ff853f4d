# es_mmd: the last cell's output as the half-cycle tap rises too early in the cycle

**Symptom.** The first candidate for the logic's half-cycle tap was the output of the last active cell: the
extension cell's o while r = 1, its input clock c3 while r = 0. In a transistor run of the divider as it was
(tt, 25 C, 5.5 GHz, modulus 20, benches/div/mmd_bench.inc with the cell nodes written out), o rose 14.86
input periods before the next fdiv rise, at 0.26 of the cycle. A flip-flop-level check of the chain gave the
same rule at every modulus: o rises 15 periods before fdiv, so at 0.06 of the cycle at 16 and 0.29 at 21.

**Cause.** In the extended Vaucher chain every cell swallows its periods at the start of the cycle, so each
internal edge keeps a fixed distance to the next fdiv rise, and o's is 15 periods. The window that the logic
accepts, 0.3 to 0.7 of the cycle at moduli 14 to 28, holds no single fixed distance with margin: only 9
periods fits, at 0.36 (14) to 0.68 (28).

**Fix.** es_mmd_ext makes fdivh from two flip-flops. t1 takes NOR(c3, m2, r.(ob + m)) on the falling edge of
c2 and rises 9 periods before fdiv in cycles of 12 to 23. t2 takes NOR(o, m) on c3 and rises 15 periods
before fdiv, only in cycles of 24 to 31, where it leaves the swallow state (0, 0). fdivh is t1 + t2, which
rises once a cycle, since t1 rises while t2 is high and t2 falls while t1 is high. Under 12 fdivh stays low.

**Shown by.** benches/div/fmax.sh, tap run at 5.5 GHz through moduli 14 to 28 with p changed after each fdiv
rise (schematic): at tt the tap lay at 0.379 (14) to 0.622 (23) of the cycle, and 24 to 28 at 0.388 to 0.476,
with no glitch in 21 cycles; at ss 0.387 to 0.627 and at ff 0.374 to 0.619, no glitch. The same flip-flop-level
check gave one rise a cycle over 4000 random moduli in 12 to 31.
