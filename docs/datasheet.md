# Euphony-Spread datasheet

Euphony-Spread synthesises 4.4 to 5.5 GHz from a 250 MHz reference for the fabric clock of a network-switch
chip. It is a charge-pump PLL with a three-stage differential ring oscillator on ASAP7 low-threshold devices,
for a 0.7 V ±5 % supply from −40 to 125 °C. This page describes the analog part as it stands in this release,
a first cut whose loop locks at the typical corner. The logic other than the modulator, the model and the
bring-up code are not built yet.

Every figure on this page comes from a transistor simulation of the schematic netlists with estimated wire
loads (nothing is drawn or extracted), and names the run that made it. No figure here comes from a model.

## Operation

The reference enters through a kit buffer and meets the divided clock fdiv at a tri-state PFD. Because the
ring slows as vctrl rises, the PFD's lead pulse (reference ahead of fdiv) drives the pump's sink and its lag
pulse the pump's source. The pump steers each current source between vctrl and a dummy node that a follower
holds at vctrl. The filter is R in series with C1, with C2 across, and its precharge buffer sets vctrl to one of
three levels while the logic searches the bands. The bias reference sets both the pump current and the
precharge step as V_x / R with the filter's resistor type, so the pump trim cancels the resistor's spread.

The ring's three delay cells each have an NMOS input pair driven from the previous stage, a PMOS pair driven
from two stages back, PMOS loads whose gates are at vctrl, a composite NMOS load (a source follower with a
resistor in its gate, which looks inductive) and a cross-coupled NMOS pair. The band code b[3:0] is decoded
into 15 thermometer fin groups. Two converters take the ring's swing to full CMOS levels, one for the divider
and one for the output. The divider is an extended-range chain of 2/3 cells with a TSPC first cell and covers
moduli 8 to 31. The output passes a glitch-free gate, which starts and stops only in a low phase of the
clock, and a tapered buffer into the clock spine.

## Ports of es_pll

| port | direction | description |
|---|---|---|
| ref_in | in | 250 MHz reference, CMOS levels |
| clk_out | out | output clock into the spine input (30 fF, and 10 fF of wire carried inside) |
| b0..b3 | in | band code, 0 slowest |
| t0..t2 | in | pump trim code, Icp rising by about 1.17 a step |
| pre, s0, s1 | in | precharge enable and level (s1 s0 = 00, 01, 10 for V_mid − 0.125, V_mid, V_mid + 0.125 V) |
| en | in | pump enable; 0 steers both sources to the dummy node and holds vctrl |
| rst | in | holds both PFD outputs low |
| gate_en | in | output gate enable, asynchronous |
| p0..p4 | in | divider modulus, sampled once a division cycle; change it right after fdiv rises |
| fdiv | out | divided clock to the logic and the PFD |
| vdd, vss | supply | 0.665 to 0.735 V |

Every control input enters through a kit buffer (BUFx2_ASAP7_75t_L) inside es_pll.

## Blocks

| block | devices | first-cut figures | run |
|---|---|---|---|
| es_pfd | 38 | reset overlap 49.8 ps (up) and 55.0 ps (dn) at tt, 65.9 and 73.1 ps at ss, against 40 to 60 ps | refstop bench, tt and ss |
| es_cp | 65 | Icp 36.1, 56.0, 66.1, 101.8 uA for codes 0, 3, 4, 7 at vctrl = 0.35 V, tt; up/down mismatch over 0.15 to 0.55 V 4.3 % at tt and 24.5 % at ss, against 3 % | benches/pump, tt and ss |
| es_lf | 57 | precharge error at the count window 0.33 mV; levels 0.227, 0.349, 0.471 V; 0.0055 uW off | lf bench, tt |
| es_bias | 10 | 20 uA each to icp and ipre by design at tt; the pump's Icp by code above is measured through it | benches/pump, tt |
| es_vco (3 x es_vco_cell and the decoder) | 206 | 3.43 to 8.18 GHz over the lock window in 16 bands at tt (-40 and 125 C), steps of 4.6 to 5.3 % | vco bench, tt |
| es_vco_d2s | 6 each | full-swing clock to the divider and the gate | vco bench, tt |
| es_mmd (es_div23_tspc, 2 x es_div23, es_mmd_ext) | 141 | moduli 8 to 31; divides correctly to at least 17.5 GHz at tt | vco bench, tt |
| es_clkgate | 32 | shortest output phase 88.7 ps at 5.5 GHz from a clean clock, worst of five corner and temperature points | benches/gate_dev |
| es_outbuf | 4 | 0.117 mW for gate and buffer at 5.0 GHz, tt | benches/gate_dev/power_tt.sp |

## Closed loop

The loop bench sets the band by a binary search at V_mid, finds the vctrl that gives 5.000 GHz by secant steps
on open-loop transistor runs of the whole analog part, and picks the pump code nearest a 5.5 MHz crossover
from the measured oscillator gain. It then runs two closed loops from that preset. The transistor run
simulates every block as transistors, the modulator through d_cosim, for 40 reference cycles after a phase
step. The settling run keeps the PFD, pump, filter and bias as transistors and replaces the oscillator and
divider by a d_osc fitted to the open-loop runs of the same corner, with the trim one code low where a lower
code exists and the preset 1 mV off, for 100 cycles.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band, trim code | 7, 0 | 13, 0 | 2, 3 | loop bench, preset search |
| oscillator gain at the preset | −2.62 GHz/V | −2.50 GHz/V | −2.15 GHz/V | loop bench, open-loop runs |
| preset error | 0.10 mV | 0.002 mV | 0.27 mV | loop bench, long open-loop run |
| phase step at the start | 50.2 ps | 50.4 ps | 49.8 ps | transistor run |
| error reduction, last 5 of 40 cycles | 76.8 % | 78.5 % | 86.9 % | transistor run |
| count error, last 10 cycles | 0 | 0 | 0 | transistor run |
| output frequency, last 10 cycles | 4.9996 GHz | 4.9993 GHz | 4.9998 GHz | transistor run |
| supply power (analog measured, logic estimated) | 0.96 mW | 0.62 mW | 1.53 mW | transistor run |
| largest error, last 5 of 100 cycles | 2.94 ps | 2.18 ps | 2.46 ps (trim 2) | settling run |
| wall time, transistor run and settling run | 2280 s, 963 s | 2078 s, 998 s | 2447 s, 904 s | sign-off run on 8 cores |

The settling runs end on a steady offset of 2 to 3 ps, the static phase error of the PFD and pump. At tt and ss
the trim chosen was already the lowest code, so the settling run there could not take one code lower.

![Phase error after a phase step at tt](plots/lock_tt.png)

![Oscillator tuning at tt](plots/tuning_tt.png)

Both plots are made by `docs/plots/make_plots.sh` from the sign-off run's own files.

## Logic

The modulator es_mash is a MASH 1-1-1 with 24-bit accumulators, clocked by fdiv, whose output p = Nint + y
(y from −3 to +4) is registered on the rising edge of fdiv. It resets to p = 20. In the closed-loop benches it
runs inside ngspice through d_cosim on Icarus. Its synthesised netlist has 445 ASAP7 cells and draws an
estimated 0.030 mW at 250 MHz with constant inputs (OpenSTA on the typical Liberty, activity from a simulation
of that netlist).

The rest of the logic is not built yet. It must follow the rules that the design reviews found, in particular
these three:

- After the missing-edge detector fires, the pump stays off while the reference is watched for a few fdiv
  periods. A reference that is still running sets LOL and takes the loss-of-lock path, so a cycle slip is never
  taken for a lost reference. Only a silent reference leads to HOLDOVER.
- In SEARCH and GAIN, any run of 8 fdiv edges without a reference edge discards the counts and restarts SEARCH,
  so a reference pause cannot corrupt the gain count and the pump trim.
- The buffer bench drives es_clkgate from es_vco through es_vco_d2s at 5.5 GHz, so the converter's duty error
  counts against the 70 ps phase limit.
