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
phases at which a reference can stop.

**Fix.** es_ctrl takes a second divider output, fdiv_half, which rises about half a division cycle after
fdiv. The detector also counts rising reference edges and samples that count on fdiv_half (es_edge_sample
serves both counts). A tap edge that finds no new rising edge raises the hold at once, and the hold stays
up until the fdiv-domain watch has taken it over, so the two never leave a gap. With the tap at half the
cycle and a reference of even duty, the tap sees a rising edge cross its sampling point exactly when fdiv
sees a falling edge cross, so acquisition and lock meet no new false holds. es_mmd_ext makes the tap (port
fdivh of es_mmd and es_pll) 9 oscillator periods before fdiv in cycles of 12 to 23 and 15 in cycles of 24 to
31, and the model's divider follows it; the logic bench and es_ctrl's testbenches drive it.

**Shown by.** `es_logic_bench tests/cases/model/tt.params`: the gate closes, the pump turns off and the
PFD is reset 2.04 ns after the first missing edge of a reference that stops low and 2.00 ns after one that
stops high, the frequency is held within 0.22 %, and all 10 cases pass. `es_model bench` on the same
parameters gives dr6_passed = 1 with 2.04 ns and, apart from the DR-6 case, the same figures as before.
tests/rtl/run_ctrl.sh tb_es_ctrl_smoke checks both levels against one period: 2.16 ns each, where the
earlier logic gave 4.16 ns when the reference stopped low. With the tap moved by hand to 0.3 and 0.7 of the
cycle, every logic bench case still passed (stopped low 1.21 and 2.87 ns), and the model's lock time moved
from 10.77 to 12.05 and 11.15 us because the tap then adds false holds during acquisition.

With the model's tap placed as es_mmd_ext makes it (the divider's failure note on the last cell's output), the
logic bench gives 2.25 ns when the reference stops low and 2.00 ns when it stops high, all 10 cases passing.
