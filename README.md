# Euphony-Spread

Euphony-Spread is a spread-spectrum clock generator for the fabric clock of a network-switch chip. It is a
charge-pump PLL on ASAP7 low-threshold devices at 0.7 V ±5 %, from −40 to 125 °C, that makes 4.4 to 5.5 GHz from
a 250 MHz reference with fractional ratios of 17.6 to 22 and a triangular down-spread of up to 0.5 %. The analog
blocks are hand-written SPICE, the logic is SystemVerilog, and the measurement programs are C++.

The ring's delay cell sets the design apart. Each of its three stages has two delay paths (an NMOS pair driven
from the previous stage and a PMOS pair driven from two stages back), PMOS loads tuned by vctrl, a composite
NMOS load with inductive impedance and a cross-coupled NMOS pair. Fifteen load-fin groups of geometric size,
decoded from the 4-bit band code, give 16 bands with nearly equal relative steps (4.6 to 5.3 % at tt).

## Block diagram

```
 ref_in ─►[ref buf]─ref─►┌──────┐ lead/lag ┌─────────┐ vctrl ┌──────────────────────┐ ckp/ckn
 250 MHz                 │es_pfd│─────────►│ es_cp   │──┬───►│ es_vco: 3 x          │──┬─►[es_vco_d2s]─►[es_clkgate]─►[es_outbuf]─► clk_out
            fdiv ───────►│  rst │          │ trim    │ ┌┴──┐ │ es_vco_cell          │  │                 ▲ gate_en
                 ▲       └──────┘          └─────────┘ │es_│ │ band[3:0] -> 15 fins │  └─►[es_vco_d2s]─► es_mmd (moduli 8..31)
                 │        es_bias ──icp──────►          │lf │◄─pre, s[1:0]          │                      │
                 │        (I = V_x / R) ──ipre─────────►└───┘ └──────────────────────┘                      │
                 └──────────────────────────────── fdiv ◄──────────────── p[4:0] ◄── es_mash (MASH 1-1-1) ◄┘
```

Every control bit from the logic enters the analog part through a kit buffer (BUFx2_ASAP7_75t_L).

## Results

Each figure names the run that made it. All come from the clean-clone CI run of commit 4d5cc11 (`signoff run
signoff/euphony.toml`, one wire load, on 8 cores), unless the row says otherwise. "Schematic" means a transistor
simulation of the hand-written netlists with estimated wire loads, since nothing is drawn or extracted. "Model"
means the C++ model on the schematic block measurements of the same corner, which the model bench makes in the
same run.

| figure | value | limit | corner | run |
|---|---|---|---|---|
| phase step the loop starts from | 60.3 ps (tt), 60.1 ps (ss), 60.0 ps (ff) | at least 40 ps | all | loop bench transistor run (schematic) |
| error reduction over the last 5 of 20 cycles | 72.1 % (tt), 70.2 % (ss), 73.6 % (ff) | at least 50 % | all | loop bench transistor run (schematic) |
| oscillator cycles over the last 10 cycles less 200 | 0 (tt, ss, ff) | 0 | all | loop bench transistor run (schematic) |
| output frequency over the last 10 cycles | 5.0025 GHz (tt), 5.0009 GHz (ss), 5.0009 GHz (ff) | 4.99 to 5.01 GHz | all | loop bench transistor run (schematic) |
| supply power at 5.0 GHz | 1.21 mW (0.94 analog measured, 0.27 logic estimate) | at most 14 mW | tt | loop bench transistor run (schematic) |
| pump state at the release, dum from vctrl and pbu from its operating point | 0.30 and 0.03 mV (tt), 0.45 and 0.06 mV (ss), 0.42 and 0.02 mV (ff) | within 2 mV | all | loop bench transistor run (schematic) |
| largest phase error over the last 5 of 100 cycles | 4.18 ps (tt), 1.29 ps (ss), 3.66 ps (ff) | at most 10 ps | all | loop bench settling run (schematic) |
| model against the transistor run after a phase step | 32.7 % (tt), 36.9 % (ss), 20.004 % (ff), missed | at most 20 % | all | loop bench (model against schematic) |
| lowest frequency in the lock window | 3.47 GHz (tt), 2.77 GHz (ss), 4.13 GHz (ff) | at most 4.37 GHz | 125 °C | vco bench (schematic) |
| highest frequency in the lock window | 7.99 GHz (tt), 6.16 GHz (ss), 10.22 GHz (ff) | at least 5.5 GHz | 125 °C | vco bench (schematic) |
| least band overlap | 65.4 % (tt), 76.8 % (ss), 48.8 % (ff) | at least 10 % | 125 °C | vco bench (schematic) |
| divider margin over the oscillator's top | 1.83 (tt), 1.59 (ss), 1.68 (ff) | at least 1.1 | 125 °C | vco bench (schematic) |
| lowest and highest frequency, least overlap, divider margin at −40 °C | 3.47 and 8.04 GHz, 27.7 %, 1.73 (tt); no figure at ss, where band 1 stops at V_hi inside the window (missed); 4.24 and 11.05 GHz, 10.7 % on the bench's 3 ps step but about −2 % with bands 14 and 15 rerun at a 1 ps step (missed), 1.52 (ff) | as above | −40 °C | vco bench, and a 1 ps rerun of two bands at ff in an earlier release (schematic) |
| oscillator stops at vctrl = 0 and vdd | 0 at tt and ff at both temperatures and at ss 125 °C; no figure at ss −40 °C (see above; 11 stops before the band deck carried the ring's wire estimates), missed | 0 | all | vco bench (schematic) |
| reset to lock flag, worst ratio | 11.15 µs (tt), 11.02 µs (ss), 10.77 µs (ff) | at most 25 µs | all | model bench (model) |
| bandwidth after trim over the six ratios | 5.37 to 17.8 MHz (tt), 11.9 to 16.8 MHz (ss), 3.72 to 20.4 MHz (ff), missed | 6 to 12 MHz | all | model bench (model) |
| least phase margin | 54.8° (tt), 50.2° (ss), 46.5° (ff), missed | at least 55° | all | model bench (model) |
| peak down-spread, triangle period | 0.5007 % and 8191.4 cycles (tt), 0.5007 % and 8191.7 (ss), 0.5004 % and 8189.9 (ff) | 0.45 to 0.55 %, 8110 to 8274 | all | model bench (model) |
| losses of lock while spreading, bring-up cases passed | 0 and 4 at each corner | 0, 4 | all | model bench (model) |
| random jitter | no figure: the estimate from .noise and the impulse sensitivity function is not built | at most 5 ps | | model bench |
| logic cases passed around the model, failed checks | 6 of 7, 2 failed checks (gate closed 4.09 ns after a reference stops low, limit 4 ns), missed | at least 5 cases, 0 failed checks | tt | logic bench (model with the Verilated logic) |
| logic outputs unknown after reset | 0 | 0 | | logic bench (Icarus) |
| precharge error at the count window | 0.33 mV (tt), 4.97 mV (ss), missed; no figure at ff (no operating point) | at most 1 mV | tt, ss | lf bench (schematic) |
| C1 movement with the reference stopped | 4.19 mV (tt), 1.95 mV (ss); no figure at ff (no operating point) | at most 20 mV | tt, ss | refstop bench (schematic) |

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

In the clean-clone CI run of commit 4d5cc11 the loop bench took 737 s at tt, of which 145 s were the block
characterisation, 34 s the refinement of the chosen band, 90 s the preset search, 466 s the transistor run and
276 s the settling run beside it.

Pass the tests, which are the unit tests of the measurement programs, the model, the bring-up code and the logic,
followed by the whole sign-off:

    make check

The whole .ci/run on a clean clone of commit 4d5cc11 took 2276 s (38 minutes) on an otherwise idle 8-core
machine: 1810 s for the rows and 364 s for the faults check, the rest for the build and the tests. It ended
in SIGNOFF FAIL, since the vco bench gave no window figure at ss, −40 °C, where band 1 stops at V_hi. With those
rows listed in `signoff/pending`, the whole .ci/run on a clean clone of commit 7f96453 ended in SIGNOFF OPEN with
the same figures, in 2501 s (1934 s for the rows and 447 s for the faults check).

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
