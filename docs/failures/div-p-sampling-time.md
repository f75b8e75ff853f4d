# es_mmd: wrong moduli when p changes every cycle

**Symptom.** In a flip-flop-level behavioural check of the first cell design (scratch, before any transistor run),
constant moduli 8 to 31 divided correctly, but a random p sequence in 14..28, changed one input period after
each fdiv edge, gave wrong cycle lengths in most cycles (for example 30 where 26 was set) at every latency.

**Cause.** The first 2/3 cell took its swallow bit on the edge where its mod falls (o+ = NOR(o, m.p)). Those edges
come one after another down the chain and move with the swallows of the cells before them, so some cells
used the old p and some the new one. The range extension, which OR-ed the last cell's mod with not p4 and let
the last cell run free, also lost the last cell's phase whenever p4 changed.

**Fix.** Each cell keeps its state in two flip-flops (o, m) and takes p on the edge where m rises:
(1,0) -> (0,1) plain, (1,1) -> (0,0) swallow. All p bits are then used before the first cell's mod rises,
and fdiv is that mod. p4 is registered on the third cell's mod edge, and while it is 0 the last cell is held
at (o, m) = (p3, 1). The same behavioural check then gave no wrong cycle over 584 cycles of random moduli in each of 14..28,
14..31 and 8..31 with p changed one input period after fdiv, and none in 14..28 and 14..31 with p changed
up to 7 input periods after fdiv; where a modulus under 14 is involved, p must settle within one input period.
