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

Each figure names the run that made it. "Schematic" means a transistor simulation of the hand-written netlists
with estimated wire loads; nothing is drawn or extracted. None of these figures comes from a model.

| figure | value | limit | corner | run |
|---|---|---|---|---|
| phase step the loop starts from | 50.2 ps | at least 40 | tt | loop bench, transistor run |
| error reduction over the last 5 of 40 cycles | 76.8 % | at least 50 % | tt | loop bench, transistor run |
| oscillator cycles over the last 10 cycles less 200 | 0 | 0 | tt | loop bench, transistor run |
| output frequency over the last 10 cycles | 4.9996 GHz | 4.99 to 5.01 | tt | loop bench, transistor run |
| supply power at 5.0 GHz | 0.96 mW (0.93 analog, 0.03 logic estimate) | at most 14 | tt | loop bench, transistor run |
| largest phase error over the last 5 of 100 cycles | 2.94 ps | at most 10 | tt | loop bench, settling run |
| the same four lock figures and the settling error | 50.4 ps, 78.5 %, 0, 4.9993 GHz, 2.18 ps | as above | ss | loop bench |
| the same four lock figures and the settling error | 49.8 ps, 86.9 %, 0, 4.9998 GHz, 2.46 ps | as above | ff | loop bench |
| lowest frequency in the lock window | 3.47 GHz (−40 °C), 3.43 GHz (125 °C) | at most 4.37 | tt | vco bench |
| highest frequency in the lock window | 7.98 GHz (−40 °C), 8.18 GHz (125 °C) | at least 5.5 | tt | vco bench |
| least band overlap | 23.7 % (−40 °C), 72.3 % (125 °C) | at least 10 % | tt | vco bench |
| least band overlap | −10.1 % (−40 °C), missed; 58.7 % (125 °C) | at least 10 % | ff | vco bench |
| divider margin over the oscillator's top | 1.73 (−40 °C), 1.82 (125 °C) | at least 1.1 | tt | vco bench |
| oscillator rows | no figure: band 0 stops inside the lock window | | ss | vco bench |
| precharge error at the count window | 0.33 mV; 5.63 mV at ss, missed | at most 1 mV | tt, ss | lf bench |
| C1 movement with the reference stopped | 4.2 mV; 1.95 mV at ss | at most 20 mV | tt, ss | refstop bench |

The lf and refstop benches find no operating point at ff, −40 °C, so they give no figure there. All figures
come from the sign-off run on a clean clone of this release (`signoff run signoff/euphony.toml`).

Only the rows of the sign-off are binding. The open items, with their reasons and best figures so far, are
listed in `signoff/pending` and printed at the end of every CI run.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. `signoff run
signoff/euphony.toml` runs every bench at the three corners of the specification and judges every row. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Getting started

Run the closed loop at the typical corner (the main job, about 35 minutes on an idle machine):

    make loop

Pass the tests, which are the unit tests of the measurement programs and the modulator followed by the whole
sign-off (68 minutes on 8 cores for this release, most of it the closed-loop runs):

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
| doc/, docs/ | design review table, datasheet, failure notes, plots |
