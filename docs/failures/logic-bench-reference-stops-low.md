# Logic bench: the gate closes 4.15 ns after a reference that stops low

**Symptom.** In the reference-lost case of the logic bench (`es_logic_bench` on the test parameters,
model with the Verilated es_ctrl), a reference that stops high has the gate closed, the pump off and the
PFD reset 2.0 ns after its first missing edge. A reference that stops low, so that a rising edge is the
first one missing, has them 4.15 ns after that edge. The plan asks for one reference period (4 ns).
The frequency while held is within 0.50 % (limit 1 %), and the codes are held in both cases.

**Cause.** The missing-edge detector counts falling reference edges and samples the count on each fdiv
edge. In lock the fdiv edge falls on the reference's rising edge, so a missing rising edge can only be
seen at the next fdiv edge, one period later, and fdiv trails the reference by 0.15 ns at the logic's
input in the model. Any detector sampled on the fdiv edge alone has this worst case at one of the two
phases at which a reference can stop. Sampling the rising edges half a period after each fdiv edge, as
well as the falling edges on it, would bound both phases by half a period, but es_ctrl has no clock
half a division cycle after fdiv.

**Fix.** Not made. It needs a half-cycle tap from the divider into es_ctrl, or a statement of the
limit that allows for the detector's sampling point. The check stays in the bench as a listed miss.
