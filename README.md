# Euphony-Spread

Euphony-Spread is a spread-spectrum clock generator for the fabric clock of a network-switch chip. It is a
charge-pump PLL on ASAP7 low-threshold devices at 0.7 V ±5 %, from −40 to 125 °C, that makes 4.4 to 5.5 GHz from
a 250 MHz reference with fractional ratios of 17.6 to 22 and a triangular down-spread of up to 0.5 %. The analog
blocks are hand-written SPICE, the logic is SystemVerilog, and the measurement programs are C++.

The ring's delay cell sets the design apart. Each of its three stages has two delay paths (an NMOS pair driven
from the previous stage and a PMOS pair driven from two stages back), PMOS loads tuned by vctrl, a composite
NMOS load with inductive impedance and a cross-coupled NMOS pair. Fifteen load-fin groups of geometric size,
decoded from the 4-bit band code, give 16 bands with equal relative steps.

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

Each figure names the run that made it. "Schematic" means a transistor simulation of the hand-written netlists
with estimated wire loads; nothing is drawn or extracted. None of these figures comes from a model.

| figure | value | limit | corner | run |
|---|---|---|---|---|
| RESULTS_TABLE | | | | |

Only the rows of the sign-off are binding. The open items, with their reasons and best figures so far, are
listed in `signoff/pending` and printed at the end of every CI run.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. `signoff run
signoff/euphony.toml` runs every bench at the three corners of the specification and judges every row. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Getting started

Run the closed loop at the typical corner (the main job, about 40 minutes):

    make loop

Pass the tests, which are the unit tests of the measurement programs and the modulator followed by the whole
sign-off (about an hour on 8 cores):

    make check

`make test` runs the unit tests alone. The build needs g++, make, ngspice 45 with its XSPICE code models,
Icarus Verilog 13, Yosys and OpenSTA, and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, ports in the order of the architecture; es_pll wires the whole analog part |
| benches/ | plain ngspice decks and their drivers: vco, loop, lf, refstop, and development benches |
| rtl/ | es_mash (MASH 1-1-1) and the wrapper that ngspice's d_cosim runs |
| tools/ | es_measure: edges, frequency, phase error, count, power, levels and the band table |
| tests/ | unit tests of es_measure and of the modulator |
| flow/ | synthesis and power estimate of the logic |
| signoff/ | the configuration, the locked limits and the open items |
| doc/, docs/ | design review, review status, failure notes, plots |
