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
`.ci/run` of commit 5e4f31d (one wire load, 8 cores), the first with the triode in the ring's tuning leg, in which
every row of the sign-off was met and the four faults were caught. The flow bench's figures equal those of the
runs before it; the doubled wire loads are in docs/margins.md. The rows of the idle, bands and synth benches come
from the clean-clone `.ci/run` of commit 88c607a (SIGNOFF PASS), whose worst figure of every other row equals that
of the run of 5e4f31d to the digits given here.

| figure | value | limit | corner | run |
|---|---|---|---|---|
| random jitter, 10 kHz to 100 MHz, 5.0 GHz, spread off | 2.00 ps (tt), 2.66 ps (ss), 1.45 ps (ff) | at most 5 ps (stretch 4) | all | model bench, CI run (model estimate from schematic .noise and impulse sensitivity, BSIM-CMG default noise parameters) |
| the tuning stage's share of it | 0.86 ps (tt), 1.04 ps (ss), 0.65 ps (ff) | at most 1.5 ps (review budget) | all | model bench, CI run (model estimate) |
| jitter with 0.5 % spread and the modulator's quantisation | 3.94 ps (tt), 3.82 ps (ss), 4.97 ps (ff) | informative | all | model bench, CI run (model estimate) |
| reference spur, pump's own charge nulled, filter leakage left out, spread off, after trim | −94.9 dBc (tt), −89.3 dBc (ss), −88.5 dBc (ff) | at most −32 dBc | all | pump bench, CI run (schematic) |
| enabled pump's current into vctrl with no pulse, code 3, vctrl 0.15 to 0.55 V | 1.89 to 2.86 nA over the corners (2.86 nA at ff) | at most 100 nA (project row) | all | idle bench, run of 88c607a (schematic) |
| static phase error, worst of 16 mismatch seeds, before and after trim | 90.1 and 58.2 ps (tt), 81.0 and 49.1 ps (ss), 91.9 and 67.2 ps (ff), missed | at most 10 ps (stretch) | all | pump bench, CI run (schematic) |
| shortest output phase through gate enable and disable at 5.5 GHz | 82.8 ps (tt), 82.7 ps (ss), 83.3 ps (ff) | at least 70 ps | all | buffer bench, CI run (schematic) |
| lowest frequency in the lock window, −40 and 125 °C | 3.66 and 3.74 GHz (tt), 3.12 and 3.20 GHz (ss), 4.24 and 4.28 GHz (ff) | at most 4.37 GHz | all | vco bench, CI run (schematic) |
| highest frequency in the lock window, −40 and 125 °C | 7.38 and 6.99 GHz (tt), 5.88 and 5.65 GHz (ss), 9.26 and 8.59 GHz (ff) | at least 5.5 GHz | all | vco bench, CI run (schematic) |
| least band overlap, −40 and 125 °C | 69.9 and 46.1 % (tt), 78.8 and 59.5 % (ss), 53.6 and 28.2 % (ff) | at least 10 % | all | vco bench, CI run (schematic) |
| step from band 7 to band 8, least over V_lo, V_mid and V_hi | 3.33 to 4.51 % over the corners (3.33 % at ss) | at least 2 % (project row) | all | bands bench, run of 88c607a (model on schematic band tables) |
| divider margin over the oscillator's top, lower bounds | 2.09 and 2.23 (tt), 1.84 and 1.94 (ss), 1.88 and 2.04 (ff) | at least 1.1 | all | vco bench, CI run (schematic) |
| divider's half-cycle tap, earliest and latest rise over moduli 14 to 28 | 0.374 to 0.627 of the cycle at every corner and temperature, no glitch | 0.3 to 0.7 | all | vco bench, CI run (schematic) |
| reset to lock flag, worst ratio | 10.77 µs at every corner | at most 25 µs | all | model bench, CI run (model) |
| bandwidth after trim over the six ratios | 8.34 to 9.32 MHz (tt), 8.47 to 9.91 MHz (ss), 8.70 to 10.08 MHz (ff) | 6 to 12 MHz | all | model bench, CI run (model) |
| least phase margin | 61.2° (tt), 59.4° (ss), 59.1° (ff) | at least 55° | all | model bench, CI run (model) |
| local gain at the lock point over the counted gain | 0.966 to 1.003 (tt), 0.958 to 0.998 (ss), 0.999 to 1.023 (ff) | 0.85 to 1.15 | all | model bench, CI run (model) |
| transistor run: start step, correction, count error, output frequency | 60.5, 60.1 and 60.2 ps; 77.6, 85.9 and 70.5 %; 0; 5.0024 to 5.0026 GHz (tt, ss, ff) | at least 40 ps, 50 %, 0, 4.99 to 5.01 GHz | all | loop bench, CI run (schematic) |
| supply power at 5.0 GHz | 2.59 mW | at most 14 mW | tt | loop bench, CI run (schematic, logic estimated) |
| settling run, last 5 of 100 cycles | 4.34 ps (tt), 1.68 ps (ss), 5.40 ps (ff) | at most 10 ps | all | loop bench, CI run (schematic) |
| model against the transistor run after a phase step | 15.1 % (tt), 2.49 % (ss), 17.1 % (ff); per-cycle correction ratio 1.10, 1.01 and 1.09 | at most 20 % | all | loop bench, CI run (model against schematic) |
| C1 movement with the reference stopped, before en falls and settled | 3.11 and 8.43 mV (tt, trim 3), 2.00 and 7.20 mV (ss, trim 5), 6.28 and 12.40 mV (ff, trim 2) | at most 20 mV (before en falls) | all | refstop bench, CI run (schematic) |
| held frequency after the reference stops | 0.40 % (tt), 0.30 % (ss), 0.65 % (ff) high | | all | refstop bench, CI run (schematic) |
| logic cases passed, failed checks, unknown outputs after reset | 10 of 10, 0, 0; a reference that stops low or high closes the gate 2.25 or 2.00 ns after its first missing edge | at least 5, 0, 0 | tt | logic bench, CI run (model with the Verilated logic) |
| logic layout: worst setup and hold slack at the slow and fast corners with a 5 % derate, route violations | 0.074 ns (slow), 0.016 ns (fast), 0 | at least 0, 0, 0 | slow and fast Liberty | flow bench, CI run (extracted layout of the logic) |
| logic before layout: worst setup slack of the synthesised netlist, no wires, slow and fast corners | 0.215 ns (slow) | at least 0 (project row) | slow and fast Liberty | synth bench, run of 88c607a (synthesised netlist) |
| logic power locked at N = 20: routed netlist with wires and clock tree, and synthesised | 0.542 and 0.286 mW | | tt | flow bench and loop bench, CI run (extracted layout; synthesised netlist) |
| precharge error at the count window, worst of both temperatures | 0.0008 mV (tt), 0.088 mV (ss), 0.000 mV (ff) | at most 1 mV | all | lf bench, CI run (schematic) |
| precharge levels V_lo and V_hi, worst of both temperatures | 0.227 and 0.471 V (tt), 0.224 and 0.467 V (ss), 0.231 and 0.476 V (ff) | V_lo at least 0.22 V, V_hi at most 0.48 V | all | lf bench, CI run (schematic) |

The logic's layout is the flow bench's: es_ctrl through the kit's stock OpenROAD flow (flow/flow.sh) at its slow and
fast Liberty corners with a 5 % derate, timed with its OpenRCX parasitics (datasheet, Logic, Layout). The flow's
`make lvs` fails as installed and is not used. docs/plots/flow_routed.png shows the routed block. At the four crossings
of the specification's ranges (`make crossings`, below) every binding row is met.

Only the rows of the sign-off are binding. The open items, with their reasons and best figures so far, are
listed in `signoff/pending` and printed at the end of every CI run.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. `signoff run
signoff/euphony.toml` runs every bench at the three corners of the specification and judges every row. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

The same run then checks four planted faults, each a patch applied to a copy whose first lines say it is a
deliberate test bug (tests/faults/). Each fault's row lives in the shortest bench that sees the slip, so that the
faults check reruns seconds to minutes of simulation: a slip taken for a lost reference in the logic (the logic
bench's cycle_slip case must fail), the oscillator's band bits swapped (band_carry, the model's step from band 7 to
band 8 in the bands bench, must miss), a pump device with its source on vctrl (cp_idle, the enabled pump's current
into vctrl with no pulse in the idle bench, must miss), and, in the logic's layout constraints, the oscillator's
period typed in ns in a constraint file whose times are in ps (synth_setup, the synth bench's setup slack of the
synthesised netlist before layout, must turn negative).

## Getting started

Run the closed loop at the typical corner (the main job):

    make loop

In the CI run (commit f1aac7d) the loop bench took 961 s at tt on a machine that it shared with the other
benches, of which 62 s were the block characterisation with bands 0 and 8, 116 s the bands that the logic's search
read, 165 s the preset search, 616 s the transistor run and 316 s the settling run beside it. Run by itself with
`signoff sim` on commit 2b5e730, beside the crossing runs, it took 13.5 minutes of wall time and 20.3 CPU-minutes.

Pass the tests, which are the unit tests of the measurement programs, the model, the bring-up code and the logic,
followed by the whole sign-off:

    make check

The whole .ci/run on a clean clone of commit 88c607a (with an empty HOME, 8 cores, beside nothing but a few short
builds) took 3804 s of wall time, and `make check` 3800 s and 425 CPU-minutes (25308 s user and 196 s system, which
.ci/run prints): the rows 3350 s and the faults check 126 s, ending in SIGNOFF PASS, every row met and the four
faults caught. Each fault reruns only the short bench that sees its slip (the idle, bands and synth benches, under
four CPU-minutes a corner), where its copy reran the whole pump, model and flow benches before: the faults check of
the run of 5e4f31d took 1240 s. Every bench prints its CPU time against its allocation (cpu_s and cpu_allocation_s),
its share of the sign-off cost plan, which its command in signoff/euphony.toml states. In the run of 88c607a the vco
bench took 980 to 1108 CPU-s a point against 400, the model bench 1026 to 1322 a corner against 240, the loop bench
2234 and 2143 at tt and ss against 540, the pump bench 603 to 1126 against 420, the refstop bench 439 to 469 against
60, the flow bench 2634 against 1500, the buffer bench 184 to 209 against 100 and the lf bench 72 to 86 a point
against 30; the bands, idle, synth and logic benches kept within theirs. Its rows took 3350 s, against 2423 s in the
run of 5e4f31d, and the loop bench at ff, which sign-off starts after the vco, model, pump and buffer benches, ended
last. In that run the pump and refstop benches still each derived the logic's codes; the clean-clone .ci/run of
53a1589, in which the refstop bench copies the pump bench's, took 4085 s, and `make check` 4081 s and 444
CPU-minutes (26442 s user and 212 s system), ending in SIGNOFF PASS with every row's worst figure equal to that of
88c607a. Its refstop bench took 198 to 206 CPU-s a corner, and its other benches 0 to 30 % more than in the run of
88c607a, on the same decks: CPU time moves with the machine's load.

One wire load's sign-off is meant to stay within 120 CPU-minutes, and make check within 180 in any case so that CI
finishes on 2 cores; both are missed (open item ci_time). The project's CI run of 0f8e100 overran CI's 120 minutes:
its pump bench at ff passed its 30 minutes, and the faults then still reran the whole pump, model and flow benches
(failure note ci-timeout-single-run). Earlier clean-clone runs took 385 CPU-minutes and 3941 s for make check
(5e4f31d, SIGNOFF PASS), 368 and 3631 s (f1aac7d), 544 and 5062 s with the doubled rows after the single run
(b947b9d), 144 (6e4e445), 298 (2b5e730) and 250 (d5523ca, whose faults check failed).

`make noise-check` is the check of the impulse sensitivity against an injected noise
current, outside CI (about 52 CPU-minutes).

`make crossings` runs each block's shortest bench (lf, pump, vco and buffer) once at four crossings of the
specification's ranges that its three corners leave out: slow devices cold, fast devices hot at the low supply,
and the resistors' and capacitors' spread of ±20 % against fast and slow devices. It writes docs/crossings.md,
failures too. Its run on commit 5e4f31d (8 cores, beside the doubled wire run for most of it) took 45.4 minutes of
wall time and 90.6 CPU-minutes, and met every binding row at all four crossings. With fast devices and R and C 20 %
high (ff_rc_high) the band overlap is 27.9 % against at least 10 % (−28.6 % in the run of b947b9d, before the
triode in the ring's tuning leg) and V_lo 0.2231 V against at least 0.22 V; the failure note crossings-ff-rc-high
holds both attempts.

`make wires2`, after `make check`, runs every row and fault again with every wire load doubled (`signoff run
signoff/euphony.toml -D wires=2`), and `make margins` then writes docs/margins.md from both runs' reports: every row
at every corner with its margin in each run and how it moved (datasheet, Doubled wire loads). It is not part of
make check. With the doubled rows after the single run, the project's CI run of b947b9d stopped at CI's
120 minutes inside the doubled run: its single run passed, with the faults check taking 1464 s there against 964 s
in the run here. The doubled run stands outside CI (open item wires2). docs/margins.md is the report of commit
5e4f31d: its clean-clone .ci/run here and `make wires2` in the same clone after it, whole, which ended in SIGNOFF
PASS (every row met and the four faults caught at twice the wire loads) in 61.4 minutes of wall time and 360
CPU-minutes (355 user and 4.7 system), beside `make crossings` for its first 42 minutes.

`make test` runs the unit tests alone. The build needs g++, make, ngspice 45 with its XSPICE code models,
Icarus Verilog 13, Verilator, Yosys and OpenSTA, and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, ports in the order of the architecture; es_pll wires the whole analog part |
| benches/ | plain ngspice decks and their drivers: vco, div, loop, model and bands (model/bands.sh), pump and idle (pump/idle.sh), buffer, logic, lf, refstop, the noise view's block runs (noise/) and the crossings outside CI (crossings/); common/ holds the steps that they share, the logic's codes and the CPU report among them |
| rtl/ | es_ctrl and its modules (sequencer, lock and missing-edge detectors, monitors, triangle, registers), es_mash, and the wrapper that ngspice's d_cosim runs |
| model/ | the C++ loop model around the Verilated es_ctrl, its linear view and the bring-up cases |
| sw/ | C bring-up code and the generated register header |
| tools/ | es_measure, es_steps, es_char and es_regmap: measurements (the gate's shortest phase among them), the benches' numeric steps, the block characterisation, the pump bench's steps (es_char mismatch, zero, ripple, spur and more), the divider's tap and the register generator; es_noise, es_tune_noise and es_frontend: the noise view's impulse sensitivity, .noise fits and edge jitter; es_crossings: the record of the crossing runs; es_margins: the margins at one and two times the wire load; command.hpp, the frame that every tool's commands share |
| tests/ | unit tests, test inputs (tests/cases/) and the planted faults (tests/faults/) |
| flow/ | synthesis and power estimate of the logic, its timing before layout (synth.sh, the synth bench), and the stock ORFS asap7 flow of es_ctrl (flow.sh, config.mk, constraint.sdc) |
| signoff/ | the configuration, the locked limits and the open items |
| doc/, docs/ | design review table, datasheet, failure notes, plots |
