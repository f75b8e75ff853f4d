# Euphony-Spread

Euphony-Spread is a spread-spectrum clock generator for the fabric clock of a network-switch chip. It is a
charge-pump PLL on ASAP7 low-threshold devices at 0.7 V ±5 %, from −40 to 125 °C, that makes 4.4 to 5.5 GHz from
a 250 MHz reference with fractional ratios of 17.6 to 22 and a triangular down-spread of up to 0.5 %. The analog
blocks are hand-written SPICE, the logic is SystemVerilog, and the measurement programs are C++.

The ring's delay cell sets the design apart. Each of its three stages has two delay paths (an NMOS pair driven
from the previous stage and a PMOS pair driven from two stages back), PMOS loads, a composite NMOS load with
inductive impedance and a cross-coupled NMOS pair. A V-to-I stage (es_vco_v2i) sets the loads' current to a
fixed part plus one that falls linearly with vctrl, which holds the ring where its frequency is linear in that
current, so the oscillator's gain is nearly constant across the lock window at every corner. Fifteen load-fin
groups of geometric size, decoded from the 4-bit band code, give 16 bands with nearly equal relative steps.

## Block diagram

```
 ref_in ─►[ref buf]─ref─►┌──────┐ lead/lag ┌─────────┐ vctrl ┌──────────────────────┐ ckp/ckn
 250 MHz                 │es_pfd│─────────►│ es_cp   │──┬───►│ es_vco: 3 x          │──┬─►[es_vco_d2s]─►[es_clkgate]─►[es_outbuf]─► clk_out
            fdiv ───────►│  rst │          │ trim    │ ┌┴──┐ │ es_vco_cell, v2i     │  │                 ▲ gate_en
                 ▲       └──────┘          └─────────┘ │es_│ │ band[3:0] -> 15 fins │  └─►[es_vco_d2s]─► es_mmd (moduli 8..31)
                 │        es_bias ──icp──────►          │lf │◄─pre, s[1:0]          │                      │
                 │        (I = V_x / R) ──ipre─────────►└───┘ └──────────────────────┘                      │
                 └──────────────────────────────── fdiv ◄──────────────── p[4:0] ◄── es_mash (MASH 1-1-1) ◄┘
```

Every control bit from the logic enters the analog part through a kit buffer (BUFx2_ASAP7_75t_L).

## Results

Each figure names the run that made it. All come from the clean-clone CI run of commit 6e4e445 (`signoff run
signoff/euphony.toml`, one wire load, on 8 cores), unless the row says otherwise. "Schematic" means a transistor
simulation of the hand-written netlists with estimated wire loads, since nothing is drawn or extracted. "Model"
means the C++ model on the schematic block measurements of the same corner, which the model bench makes in the
same run.

| figure | value | limit | corner | run |
|---|---|---|---|---|
| phase step the loop starts from | 60.2 ps (tt, ss), 60.1 ps (ff) | at least 40 ps | all | loop bench transistor run (schematic) |
| error reduction over the last 5 of 20 cycles | 73.2 % (tt), 80.7 % (ss), 72.2 % (ff) | at least 50 % | all | loop bench transistor run (schematic) |
| oscillator cycles over the last 10 cycles less 200 | 0 (tt, ss, ff) | 0 | all | loop bench transistor run (schematic) |
| output frequency over the last 10 cycles | 5.0025 GHz (tt), 5.0028 GHz (ss), 5.0024 GHz (ff) | 4.99 to 5.01 GHz | all | loop bench transistor run (schematic) |
| supply power at 5.0 GHz | 1.95 mW (1.67 analog measured, 0.28 logic estimate) | at most 14 mW | tt | loop bench transistor run (schematic) |
| pump state at the release, dum from vctrl and pbu from its operating point | 0.08 and 0.04 mV (tt), 0.58 and 0.05 mV (ss), 0.06 and 0.02 mV (ff) | within 2 mV | all | loop bench transistor run (schematic) |
| largest phase error over the last 5 of 100 cycles | 4.23 ps (tt), 0.59 ps (ss), 4.65 ps (ff) | at most 10 ps | all | loop bench settling run (schematic) |
| model against the transistor run after a phase step | 22.8 % (tt), missed; 10.9 % (ss), 15.7 % (ff) | at most 20 % | all | loop bench (model against schematic) |
| lowest frequency in the lock window (band 0 at V_hi), −40 and 125 °C | 3.55 and 3.69 GHz (tt), 3.07 and 3.22 GHz (ss), 4.07 and 4.18 GHz (ff) | at most 4.37 GHz | all | vco bench (schematic) |
| highest frequency in the lock window (band 15 at V_lo), −40 and 125 °C | 7.25 and 7.03 GHz (tt), 5.86 and 5.78 GHz (ss), 9.04 and 8.53 GHz (ff) | at least 5.5 GHz | all | vco bench (schematic) |
| least band overlap, −40 and 125 °C | 69.7 and 53.6 % (tt), 79.0 and 66.1 % (ss), 51.7 and 32.8 % (ff) | at least 10 % | all | vco bench (schematic) |
| divider margin over the oscillator's top, −40 and 125 °C, lower bounds | 2.05 and 2.19 (tt), 1.83 and 1.91 (ss), 1.83 and 2.01 (ff) | at least 1.1 | all | vco bench (schematic) |
| oscillator stops at vctrl = 0 and vdd | 0 at every corner and both temperatures | 0 | all | vco bench (schematic) |
| reset to lock flag, worst ratio | 10.77 µs (tt, ss, ff) | at most 25 µs | all | model bench (model) |
| bandwidth after trim over the six ratios | 8.30 to 8.95 MHz (tt), 8.17 to 9.19 MHz (ss), 8.40 to 9.27 MHz (ff) | 6 to 12 MHz | all | model bench (model) |
| least phase margin | 61.4° (tt), 60.2° (ss), 58.9° (ff) | at least 55° | all | model bench (model) |
| trim code chosen at the six ratios | 3 (tt), 4 (ss), 2 and 3 (ff) | 1 to 6 | all | model bench (model) |
| local gain at the lock point over the counted gain, six ratios | 1.004 to 1.020 (tt), 0.987 to 1.032 (ss), 1.007 to 1.036 (ff) | 0.85 to 1.15 | all | model bench (model) |
| peak down-spread, triangle period | 0.5007 % and 8191.3 cycles (tt), 0.5005 % and 8192.6 (ss), 0.5008 % and 8191.2 (ff) | 0.45 to 0.55 %, 8110 to 8274 | all | model bench (model) |
| losses of lock while spreading, bring-up cases passed | 0 and 4 at each corner | 0, 4 | all | model bench (model) |
| random jitter | no figure: the estimate from .noise and the impulse sensitivity function is not built | at most 5 ps | | model bench |
| logic cases passed around the model, failed checks | 9 of 10, 2 failed checks (gate closed 4.15 ns after a reference stops low, limit 4 ns), missed | at least 5 cases, 0 failed checks | tt | logic bench (model with the Verilated logic) |
| logic outputs unknown after reset | 0 | 0 | | logic bench (Icarus) |
| precharge error at the count window | 0.33 mV (tt), 5.21 mV (ss), missed; 0.002 mV (ff) | at most 1 mV | all | lf bench (schematic) |
| precharge levels V_lo and V_hi | 0.227 and 0.471 V (tt), 0.226 and 0.435 V (ss), 0.234 and 0.4996 V (ff), V_hi missed at ff | V_lo at least 0.22 V, V_hi at most 0.48 V | all | lf bench (schematic) |
| C1 movement with the reference stopped | 3.12 mV (tt), 1.45 mV (ss); no figure at ff (no operating point) | at most 20 mV | tt, ss | refstop bench (schematic) |

The pump, buffer and flow benches are not built, so the reference spur, the gate's shortest phase and the
logic's slack and routing have no figure.

Only the rows of the sign-off are binding. The open items, with their reasons and best figures so far, are
listed in `signoff/pending` and printed at the end of every CI run.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. `signoff run
signoff/euphony.toml` runs every bench at the three corners of the specification and judges every row. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Getting started

Run the closed loop at the typical corner (the main job):

    make loop

In the clean-clone CI run of commit 6e4e445 the loop bench took 646 s at tt, of which 98 s were the block
characterisation with bands 0 and 8, 65 s the three more bands that the logic's search read, 86 s the preset
search, 397 s the transistor run and 227 s the settling run beside it.

Pass the tests, which are the unit tests of the measurement programs, the model, the bring-up code and the logic,
followed by the whole sign-off:

    make check

The whole .ci/run on a clean clone of commit 6e4e445 took 1602 s (27 minutes) of wall time and 144 CPU-minutes
(8611 s user and 55 s system for `make check`, which .ci/run prints) on an otherwise idle 8-core machine: 1217 s
for the rows and 288 s for the faults check, the rest for the build and the tests. It ended in SIGNOFF OPEN, with
every failing item in `signoff/pending`. One wire load's sign-off is meant to stay within 120 CPU-minutes, so
that both wire loads fit CI on 4 cores; that bound is still missed (open item ci_time). The clean-clone run of
commit f68d044, before the benches were shortened, took 2497 s and 252 CPU-minutes. The same rows were met then,
with the lf bench's ff rows unmeasured; the oscillator and model figures moved by under 2 %, the divider
margin by the 3 % step it no longer tries, and the model's agreement from 22.1, 15.7 and 14.9 % to 22.8, 10.9 and
15.7 %; without the refined band the model's lock point at ss lies 0.48 mV higher than it did.

`make test` runs the unit tests alone. The build needs g++, make, ngspice 45 with its XSPICE code models,
Icarus Verilog 13, Verilator, Yosys and OpenSTA, and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, ports in the order of the architecture; es_pll wires the whole analog part |
| benches/ | plain ngspice decks and their drivers: vco, loop, model, logic, lf, refstop, and development benches |
| rtl/ | es_ctrl and its modules (sequencer, lock and missing-edge detectors, monitors, triangle, registers), es_mash, and the wrapper that ngspice's d_cosim runs |
| model/ | the C++ loop model around the Verilated es_ctrl, its linear view and the bring-up cases |
| sw/ | C bring-up code and the generated register header |
| tools/ | es_measure, es_steps, es_char and es_regmap: measurements, the benches' numeric steps, the block characterisation and the register generator |
| tests/ | unit tests, test inputs (tests/cases/) and the planted faults (tests/faults/) |
| flow/ | synthesis and power estimate of the logic |
| signoff/ | the configuration, the locked limits and the open items |
| doc/, docs/ | design review table, datasheet, failure notes, plots |
