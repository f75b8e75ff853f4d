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

Each figure names the run that made it. Most come from the sign-off run of this release (`signoff run
signoff/euphony.toml`, one wire load). That run found no operating point for the pump's characterisation deck at
ff and for the lf bench at tt, and it stopped the vco bench at −40 °C at its 30-minute limit. Those decks now give
every node a 1 GΩ path to ground and the bench has 60 minutes, and the figures marked "rerun" come from
`signoff sim` runs of the single bench at that corner after the fix. "Schematic" means a transistor simulation of the hand-written netlists
with estimated wire loads, since nothing is drawn or extracted. "Model" means the C++ model on the schematic
block measurements of the same corner, which the model bench makes in the same run.

| figure | value | limit | corner | run |
|---|---|---|---|---|
| phase step the loop starts from | 60.3 ps (tt), 60.0 ps (ss) | at least 40 ps | tt, ss | loop bench transistor run (schematic) |
| error reduction over the last 5 of 20 cycles | 71.6 % (tt), 65.9 % (ss) | at least 50 % | tt, ss | loop bench transistor run (schematic) |
| oscillator cycles over the last 10 cycles less 200 | 0 (tt), 0 (ss) | 0 | tt, ss | loop bench transistor run (schematic) |
| output frequency over the last 10 cycles | 5.0025 GHz (tt), 5.0008 GHz (ss) | 4.99 to 5.01 GHz | tt, ss | loop bench transistor run (schematic) |
| supply power at 5.0 GHz | 1.21 mW (0.94 analog measured, 0.27 logic estimate) | at most 14 mW | tt | loop bench transistor run (schematic) |
| pump state at the release, dum from vctrl and pbu from its operating point | 0.30 and 0.03 mV (tt), 0.45 and 0.06 mV (ss) | within 2 mV | tt, ss | loop bench transistor run (schematic) |
| largest phase error over the last 5 of 100 cycles | 4.23 ps (tt), 1.05 ps (ss) | at most 10 ps | tt, ss | loop bench settling run (schematic) |
| model against the transistor run after a phase step | 34.2 % (tt), 45.7 % (ss), missed | at most 20 % | tt, ss | loop bench (model against schematic) |
| closed-loop rows at ff | step 60.0 ps, reduction 71.4 %, count error 0, 5.0008 GHz, settled 3.65 ps, dum 0.42 mV and pbu 0.02 mV at the release; model agreement 24.2 %, missed | as above | ff | loop bench, rerun (schematic; agreement model against schematic) |
| lowest frequency in the lock window | 3.48 GHz (tt), 2.77 GHz (ss), 4.14 GHz (ff) | at most 4.37 GHz | 125 °C | vco bench (schematic) |
| highest frequency in the lock window | 8.02 GHz (tt), 6.18 GHz (ss), 10.27 GHz (ff) | at least 5.5 GHz | 125 °C | vco bench (schematic) |
| least band overlap | 65.0 % (tt), 76.7 % (ss), 47.9 % (ff) | at least 10 % | 125 °C | vco bench (schematic) |
| divider margin over the oscillator's top | 1.82 (tt), 1.59 (ss), 1.66 (ff) | at least 1.1 | 125 °C | vco bench (schematic) |
| lowest and highest frequency, least overlap, divider margin at −40 °C | 3.48 and 8.06 GHz, 24.4 %, 1.72 (tt); 2.53 and 5.78 GHz, −55.5 % missed, 1.57 (ss, with gear band runs); 4.25 and 11.09 GHz, about −2 % missed with bands 14 and 15 rerun at a 1 ps step (the CI run's 3 ps step gave 10.4 % with gear and an earlier rerun −0.8 % with trap: too coarse at 10 GHz), 1.51 (ff) | as above | −40 °C | vco bench, rerun and CI run (schematic) |
| oscillator stops at vctrl = 0 and vdd | 0 at tt and ff at both temperatures and at ss 125 °C; 11 at ss −40 °C (bands 0 to 8, 10 and 11 stop at vdd), missed | 0 | all | vco bench (schematic) |
| reset to lock flag, worst ratio | 10.77 µs (tt), 11.15 µs (ss) | at most 25 µs | tt, ss | model bench (model) |
| bandwidth after trim over the six ratios | 4.59 to 17.9 MHz (tt), 11.9 to 16.9 MHz (ss), missed | 6 to 12 MHz | tt, ss | model bench (model) |
| least phase margin | 54.7° (tt), 50.1° (ss), missed | at least 55° | tt, ss | model bench (model) |
| peak down-spread, triangle period | 0.5007 %, 8191.4 cycles (tt), 0.5007 %, 8191.2 cycles (ss) | 0.45 to 0.55 %, 8110 to 8274 | tt, ss | model bench (model) |
| losses of lock while spreading, bring-up cases passed | 0 and 4 (tt), 0 and 4 (ss) | 0, 4 | tt, ss | model bench (model) |
| random jitter | no figure: the estimate from .noise and the impulse sensitivity function is not built | at most 5 ps | | model bench |
| model rows at ff | reset to lock 10.77 µs, bandwidth 3.94 to 30.0 MHz (missed), phase margin 47.9° (missed), spread 0.5002 % over 8191.7 cycles with no loss of lock, 4 bring-up cases | as above | ff | model bench, rerun (model) |
| logic cases passed around the model, failed checks | 6 of 7, 2 failed checks (gate closed 4.09 ns after a reference stops low, limit 4 ns), missed | at least 5 cases, 0 failed checks | tt | logic bench (model with the Verilated logic) |
| logic outputs unknown after reset | 0 | 0 | | logic bench (Icarus) |
| precharge error at the count window | 0.33 mV (tt, rerun), 5.75 mV (ss), missed; no figure at ff (no operating point) | at most 1 mV | tt, ss | lf bench (schematic) |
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

In the sign-off run of this release the loop bench took 2214 s at tt, of which 1214 s were the block
characterisation, 358 s the preset search, 636 s the transistor run and 573 s the settling run beside it.

Pass the tests, which are the unit tests of the measurement programs, the model, the bring-up code and the logic,
followed by the whole sign-off:

    make check

The whole sign-off of this release took 4870 s (81 minutes) on 8 cores, with the machine loaded by the
sign-off's own parallel benches and by development runs beside it. Of that, the benches took 3059 s and the
faults check 1811 s. That run ended in SIGNOFF FAIL on the failures described under Results, which were mended
afterwards and rerun bench by bench. The vco bench at −40 °C alone took 2170 s at tt in its rerun.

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
