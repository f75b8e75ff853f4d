# es_cp: moving the pump's range down stopped the ff, -40 C operating points

**Symptom.** To put the trim on codes 1 to 6, the pump current was first cut to 0.75 through es_bias (icp 15 uA):
the model bench's precharge deck found no operating point at ff, -40 C, and the pump's up/down mismatch at ss
125 C rose from 2.8 to 12.0 % (model bench characterisation). Scaling the output sources and their replicas
instead (24 and 32 fins with 6 and 8) stopped the PFD deck's operating point at ff, -40 C, with every gmin, source
stepping and shunt setting tried.

**Cause.** Cutting icp also cuts the tails of the replica amplifier and the dummy follower, which lose gain at ss.
The kit buffers' and the pump's floating nodes at ff, -40 C converge only on some netlists; the resized output
stage was not one of them.

**Fix.** The down-source diode takes 11 fins instead of 8, so that the output sources and the replica leg carry
8/11 of their former current while the amplifiers' tails keep theirs. The PFD, precharge and pump decks then
converge at ff, -40 C, the mismatch at ff reads 1.1 %, and with CAL.G at 93.0 the trim chose code 3 at tt and
codes 2 and 3 at ff (model bench, single runs at each corner). With this pump the refstop deck lost its operating
point at tt; it now gives every node 1 GOhm to ground, as the pump and PFD decks do, and reads 3.1 mV at tt.
