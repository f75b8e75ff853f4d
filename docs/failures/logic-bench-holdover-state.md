# Logic bench: HOLDOVER expected in STATE while the reference was stopped

**Symptom.** In the first run of the logic bench (`es_logic_bench` on the test parameters), the
reference-lost case read STATE = 7 (LOCKED) over the bus 3 us after the reference stopped, and failed
its check for the HOLDOVER state, although the gate was closed, the pump was off and the codes were held.

**Cause.** The sequencer runs on the reference clock. With the reference stopped it takes no step, so
STATE keeps the value it had when the last reference edge came. The detector in the fdiv domain raises
STATUS.HOLDOVER and the monitor raises REF_LOST, and these are what tell you about the outage. The
sequencer enters the HOLDOVER state at the first reference edges after the reference returns, and
counts the returned reference there before it closes the loop again.

**Fix.** The bench reads STATUS.HOLDOVER and REF_LOST during the outage and looks for the HOLDOVER
state after the reference returns. The bring-up code already maps either flag to ES_ERR_REF.

**Shown by.** `es_logic_bench tests/cases/model/linear.params`: both outages show
HOLDOVER and REF_LOST in STATUS, then the HOLDOVER state and a relock on the held band 1.33 us after the
reference returns.
