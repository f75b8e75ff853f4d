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

Each figure names the run that made it. "Schematic" means a transistor simulation of the hand-written netlists
with estimated wire loads, since nothing is drawn or extracted. "Model" means the C++ model on the schematic block
measurements of the same corner, which the model bench makes in the same run. "CI run" is the clean-clone
`.ci/run` of commit 151345e (one wire load, 8 cores), which was stopped in its faults check after the rows had run;
its loop bench stopped at ss and ff on its preset, which the next commits mend (see below).

| figure | value | limit | corner | run |
|---|---|---|---|---|
| random jitter, 10 kHz to 100 MHz, 5.0 GHz, spread off | 2.04 ps (tt), 2.67 ps (ss); 1.50 ps (ff, model bench run alone after the mends below, every other model row met there too) | at most 5 ps (stretch 4) | all | model bench, CI run (model estimate from schematic .noise and impulse sensitivity, BSIM-CMG default noise parameters) |
| the tuning stage's share of it | 0.78 ps (tt), 0.94 ps (ss) | at most 1.5 ps (review budget) | tt, ss | model bench, CI run (model estimate) |
| jitter with 0.5 % spread and the modulator's quantisation | 3.91 ps (tt), 3.73 ps (ss) | informative | tt, ss | model bench, CI run (model estimate) |
| reference spur, spread off, after trim | −95.2 dBc (tt), −94.6 dBc (ss); −93.6 dBc (ff, bench run alone) | at most −32 dBc | all | pump bench (schematic) |
| static phase error, worst of 16 mismatch seeds | 92.7 ps (tt), 87.4 ps (ss); 106.1 ps (ff, bench run alone), missed | at most 10 ps (stretch) | all | pump bench (schematic) |
| lowest frequency in the lock window, −40 and 125 °C | 3.55 and 3.68 GHz (tt), 3.06 and 3.20 GHz (ss), 4.07 and 4.17 GHz (ff) | at most 4.37 GHz | all | vco bench, CI run (schematic) |
| highest frequency in the lock window, −40 and 125 °C | 7.17 and 6.99 GHz (tt), 5.81 and 5.75 GHz (ss), 8.94 and 8.49 GHz (ff) | at least 5.5 GHz | all | vco bench, CI run (schematic) |
| least band overlap, −40 and 125 °C | 65.3 and 52.0 % (tt), 78.1 and 66.6 % (ss), 40.8 and 27.9 % (ff) | at least 10 % | all | vco bench, CI run (schematic) |
| divider margin over the oscillator's top, lower bounds | 2.24 and 2.32 (tt), 1.98 and 2.01 (ss), 2.00 and 2.13 (ff) | at least 1.1 | all | vco bench, CI run (schematic) |
| reset to lock flag, worst ratio | 10.77 µs at every corner | at most 25 µs | all | model bench, CI run (model) |
| bandwidth after trim over the six ratios | 7.70 to 8.51 MHz (tt), 8.00 to 10.14 MHz (ss), 8.16 to 8.75 MHz (ff) | 6 to 12 MHz | all | model bench, CI run (model) |
| least phase margin | 61.5° (tt), 59.2° (ss), 58.7° (ff) | at least 55° | all | model bench, CI run (model) |
| local gain at the lock point over the counted gain | 0.997 to 1.011 (tt), 0.944 to 1.040 (ss), 1.003 to 1.046 (ff) | 0.85 to 1.15 | all | model bench, CI run (model) |
| transistor run at tt: start step, correction, count error, output frequency | 60.3 ps, 88.2 %, 0, 5.0025 GHz | at least 40 ps, 50 %, 0, 4.99 to 5.01 GHz | tt | loop bench, CI run (schematic) |
| supply power at 5.0 GHz | 2.43 mW | at most 14 mW | tt | loop bench, CI run (schematic, logic estimated) |
| settling run, last 5 of 100 cycles | 4.23 ps | at most 10 ps | tt | loop bench, CI run (schematic) |
| model against the transistor run after a phase step | 3.76 % (tt, CI run), 3.34 % (ss) and 9.08 % (ff, each bench run alone after the mends below) | at most 20 % | all | loop bench (model against schematic) |
| C1 movement with the reference stopped, before en falls and settled | 3.12 and 8.45 mV (tt, trim 3), 1.71 and 6.16 mV (ss, trim 4); ff no operating point | at most 20 mV (before en falls) | tt, ss | refstop bench, CI run (schematic) |
| held frequency after the reference stops | 0.39 % high (tt), 0.29 % high (ss) | | tt, ss | refstop bench, CI run (schematic) |
| logic cases passed, failed checks | 9 of 10, 2 failed checks (a reference that stops low is caught after 4.14 ns against 4 ns), missed | at least 5, 0 | tt | logic bench (model with the Verilated logic) |
| precharge error at the count window | 0.33 mV (tt), 5.21 mV (ss, missed), 0.002 mV (ff) | at most 1 mV | all | lf bench, CI run (schematic) |
| precharge levels V_lo and V_hi | 0.227 and 0.471 V (tt), 0.226 and 0.435 V (ss), 0.234 and 0.4996 V (ff, V_hi missed) | V_lo at least 0.22 V, V_hi at most 0.48 V | all | lf bench, CI run (schematic) |

The buffer and flow benches are not built, so the gate's shortest phase and the logic's slack and routing have no
figure.

After the CI run two things were mended and each was run alone (schematic). The ring's noise runs found no
operating point at ff, −40 °C; with 1 GΩ on every node ring.sh at ff gave L(1 MHz) −86.3 dBc/Hz free-running. The
loop bench's preset search missed by 0.74 mV at ss and 0.55 mV at ff, because the split tuning stage started from
amplifier outputs far from its operating point; the decks now start them there, and the filter resistor stays off
the fixed diode until the start-up timer runs out. On the mended design the loop bench, run alone at ss and at ff, met every lock row there: start step 60.0 and 60.1 ps, correction 89.4 and 76.2 %, count error 0, 5.0026 and 5.0027 GHz, settled error 0.64 and 4.63 ps, and the model agreed within 3.34 and 9.08 % (correction ratio 1.03 and 1.04); it was not rerun at tt.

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

The clean-clone CI run of commit 151345e, with the pump bench, the noise view and the refstop bench at the logic's
code added, ran its rows in 1534 s of wall time on 8 cores and was then stopped in its faults check, so it gives no
whole CPU figure. The new benches' CPU time a corner, from that run and single runs: the noise view adds about 2.5
minutes to the model bench (its aim is 5), the pump bench takes 5.6 to 6.4 minutes at tt and ss and 13.5 at ff,
where five mismatch seeds are run again at a finer step (aim 5), and the refstop bench 3.5 minutes more than
before for the logic's code. `make noise-check` is the check of the impulse sensitivity against an injected noise
current, outside CI (about 52 CPU-minutes).

`make crossings` runs each block's shortest bench (lf, pump, vco and buffer) once at four crossings of the
specification's ranges that its three corners leave out: slow devices cold, fast devices hot at the low supply,
and the resistors' and capacitors' spread of ±20 % against fast and slow devices. It took 28 minutes of wall time
on 8 cores, beside one loop bench run, and writes docs/crossings.md, failures too. Its run on commit 6f0b4d9 met every row at three
of the crossings; with fast devices and R and C 20 % high it missed V_lo (0.213 V against 0.22 V) and the band
overlap (−25.3 % against 10 %), which stand in the open items.

`make test` runs the unit tests alone. The build needs g++, make, ngspice 45 with its XSPICE code models,
Icarus Verilog 13, Verilator, Yosys and OpenSTA, and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, ports in the order of the architecture; es_pll wires the whole analog part |
| benches/ | plain ngspice decks and their drivers: vco, div, loop, model, pump, buffer, logic, lf, refstop, the noise view's block runs (noise/) and the crossings outside CI (crossings/) |
| rtl/ | es_ctrl and its modules (sequencer, lock and missing-edge detectors, monitors, triangle, registers), es_mash, and the wrapper that ngspice's d_cosim runs |
| model/ | the C++ loop model around the Verilated es_ctrl, its linear view and the bring-up cases |
| sw/ | C bring-up code and the generated register header |
| tools/ | es_measure, es_steps, es_char and es_regmap: measurements (the gate's shortest phase among them), the benches' numeric steps, the block characterisation, the pump bench's steps (es_char mismatch, zero, ripple, spur and more), the divider's tap and the register generator; es_noise, es_tune_noise and es_frontend: the noise view's impulse sensitivity, .noise fits and edge jitter; es_crossings: the record of the crossing runs; command.hpp, the frame that every tool's commands share |
| tests/ | unit tests, test inputs (tests/cases/) and the planted faults (tests/faults/) |
| flow/ | synthesis and power estimate of the logic |
| signoff/ | the configuration, the locked limits and the open items |
| doc/, docs/ | design review table, datasheet, failure notes, plots |
