# Sequencer: a ratio change while locked bypassed the band's window

**Symptom.** At tt, locked at 5.0 GHz, NINT and NFRAC written for 5.499 GHz and CTRL rewritten handed the new
ratio straight to the modulator (design review, case DR-14). In the logic bench's new ratio_step_up case
(model with the Verilated logic, tt test parameters, logic of commit 9aec3d4) the gate never closed, the lock
flag never fell, and the loop stayed in band 7 with the old code while the ring slewed 10 % with the gate open.
Downward to 4.5 GHz the gate closed only 42.6 ns after the CTRL write, after the ring had moved 3.0 %, and the
loop went through LOL and AUTO_RELOCK. The bench gave 7 of 10 cases and 16 failed checks.

**Cause.** CTRL applied NINT and NFRAC to the fdiv domain and the sequencer at once, and nothing checked the new
target against the window of the band that CHECK had chosen. The first fix sent the sequencer to SEARCH at the
next reference cycle, but the band moved in that cycle and the registered gate fell one cycle later, so one
divider period ran 5.2 % fast with the gate open.

**Fix.** The sequencer keeps the ratio that its calibration serves. In CLOSE, WAIT_LOCK and LOCKED a new ratio
whose target and 0.995 of it lie between the band's c_hi and c_lo is kept with band, code and lock. Any other
new ratio drops gate_en and the lock flag at once and restarts the search, and the band moves in the first
settling cycle, one cycle later. The fdiv domain takes a configuration only after the sequencer has taken its
ratio, so the modulator sees a ratio outside the window only with the gate closed.

**Shown by.** bash benches/logic/run.sh (same parameters): the gate closes 8.7 ns after the CTRL write, before
the divider's first new modulus, band and pump move 4 ns later, the ring stays within 1.2e-10 % of 5.0 GHz while
the gate is open, and both steps lock again in bands 9 and 5 10.3 µs after the write. A step of 1e-4 of N keeps
LOCKED, lock flag, gate, band and code. 9 of 10 cases pass, with 2 failed checks, both the known reference_lost
miss.
