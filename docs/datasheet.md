# Euphony-Spread datasheet

Euphony-Spread synthesises 4.4 to 5.5 GHz from a 250 MHz reference for the fabric clock of a network-switch
chip. It is a charge-pump PLL with a three-stage differential ring oscillator on ASAP7 low-threshold devices,
for a 0.7 V ±5 % supply from −40 to 125 °C. A MASH 1-1-1 modulator gives fractional ratios of 17.6 to 22, and a
triangular down-spread of up to 0.5 % takes the lowest output to 4.378 GHz. The IP comes as SPICE netlists of
the analog part, SystemVerilog logic with an APB register block, C bring-up code and a C++ model of the loop.

Every figure on this page names its run. A schematic figure comes from a transistor simulation of the netlists
with estimated wire loads, since nothing is drawn or extracted. A model figure comes from the C++ model with
parameters measured on the block benches at the same corner.

## Operation

The reference enters through a kit buffer and meets the divided clock fdiv at a tri-state PFD. Because the
ring slows as vctrl rises, the PFD's lead pulse (reference ahead of fdiv) drives the pump's sink and its lag
pulse the pump's source. The pump steers each current source between vctrl and a dummy node that a follower
holds at vctrl. The filter is R in series with C1, with C2 across, and its precharge buffer sets vctrl to one of
three levels while the logic searches the bands. The bias reference sets both the pump current and the
precharge step as V_x / R with the filter's resistor type, so the pump trim cancels the resistor's spread.

The ring's three delay cells each have an NMOS input pair driven from the previous stage, a PMOS pair driven
from two stages back, PMOS loads whose current a V-to-I stage sets from vctrl, a composite NMOS load (a source
follower with a resistor in its gate, which looks inductive) and a cross-coupled NMOS pair. The loads carry a
fixed current plus one that falls linearly with vctrl, which keeps the ring on the part of its characteristic
where the frequency is linear in the load current, so the oscillator's gain is nearly constant across the lock
window. The band code b[3:0] is decoded
into 15 thermometer fin groups. Two converters take the ring's swing to full CMOS levels, one for the divider
and one for the output. The divider is an extended-range chain of 2/3 cells with a TSPC first cell and covers
moduli 8 to 31. The output passes a glitch-free gate, which starts and stops only in a low phase of the
clock, and a tapered buffer into the clock spine.

After reset the logic waits for you to set the ratio and start it. It then searches the band, counts the
oscillator's gain, sets the pump trim, closes the loop and opens the output gate once the lock detector agrees.
The bring-up code does all of this through the registers and returns one status.

## Ports of es_pll

| port | direction | description |
|---|---|---|
| ref_in | in | 250 MHz reference, CMOS levels |
| clk_out | out | output clock into the spine input (30 fF placed by you, and 10 fF of wire carried inside) |
| b0..b3 | in | band code, 0 slowest |
| t0..t2 | in | pump trim code, Icp rising by about 1.17 a step |
| pre, s0, s1 | in | precharge enable and level (s1 s0 = 00, 01, 10 for V_lo, V_mid and V_hi, about V_mid ∓ 0.11 V; 11 off) |
| en | in | pump enable (0 steers both sources to the dummy node and holds vctrl) |
| rst | in | holds both PFD outputs low |
| gate_en | in | output gate enable, asynchronous |
| p0..p4 | in | divider modulus, sampled once a division cycle (see Divider for when it may change) |
| fdiv | out | divided clock to the logic and the PFD, high for one oscillator period a division cycle |
| fdivh | out | half-cycle tap to the logic's missing-edge detector, rising once a division cycle at 0.37 to 0.63 of it for moduli 14 to 28 (see Divider) |
| vdd, vss | supply | 0.665 to 0.735 V |

Every control input enters through a kit buffer (BUFx2_ASAP7_75t_L) inside es_pll. The bias reference inside
es_pll is always enabled.

## Analog blocks

Each block is one subcircuit in `circuits/`, with its ports in the order given here and the supplies last.
Resistors and capacitors scale with the corner's rfac and cfac, and every local net carries 0.15 fF times the
wire factor.

### Phase detector, pump and filter

es_pfd (ref fb rst up upb dn dnb) raises up on a ref edge and dn on an fb edge. Both clear together through
the reset delay, and rst = 1 holds both low. upb and dnb are the complements for the steering pump, with their
delay matched to up and dn.

es_cp (up upb dn dnb t0 t1 t2 en icp vctrl) steers each current source between vctrl and a dummy node that a
follower holds at vctrl. A replica leg and amplifier set the up source equal to the down source at the vctrl
level. The trim scales icp in two mirror stages, by (5 + t0 + 2 t1) / 12 and then by 15/8 when t2 is set, so
Icp spans 2.84 times in near-geometric steps of about 1.16, from 26.5 to 75.2 µA at tt. The output sources are 32/11 of
the down-source diode, which with CAL.G at 93.0 puts the trim on codes 1 to 6 at every corner and ratio. en = 0
steers both sources to the dummy node. The
steering gates are transmission gates for the compliance range of 0.15 to 0.55 V.

es_lf (vctrl pre s0 s1 ipre) is R (7.2 kΩ) in series with C1 (18 pF) from vctrl to vss, with C2 (0.9 pF)
across. While pre = 1 a class-AB unity-gain buffer drives the C1 node and vctrl to V_mid + s × (ipre / 2) ×
R_step, with s = −1, 0, +1 for s1 s0 = 00, 01, 10 and R_step = 11.5 kΩ of the filter's resistor type. V_mid is
0.80 of a 2-fin NMOS diode's voltage plus 0.17 of the fold PMOS diode's drain plus 0.03 vdd, both diodes at the
same 5 µA copy of ipre: 0.34 to 0.35 V when cold and 0.32 to 0.34 V when hot. It moves 0.2 V for a volt of
supply, where vdd / 2 would move 0.5 and put V_hi above the pump's range at ff. As R rises the copy falls, the
NMOS diode's voltage falls and the fold's drain rises, so R and C 20 % high move V_mid 9 mV at ff, −40 °C, where a
diode alone moved it 16 mV and took V_lo below 0.22 V. The step
current runs through R_step between C1 and the buffer's feedback input, so neither the V_mid divider nor the
output switches carry it, and the step is 0.09 to 0.12 V over the corners. The buffer's inputs are 16-fin pairs
in weak inversion and its output stage mirrors them eight times, so the C1 node settles within 1 mV before the
count window at every corner and at both temperature ends (lf bench). With pre = 0 or s1 s0 = 11 the buffer and
its switches are off.

es_bias (en icp ipre) is a self-biased reference whose current is V_x / R_b, with V_x the gate-source voltage of
a weak-inversion NMOS and R_b (24 kΩ) of the filter's resistor type. It sources 20 µA into icp and 20 µA into
ipre at tt. A 5 MΩ resistor starts it, and en = 0 turns it off.

### Pump bench

The pump bench measures the pump with the PFD, the bias and the filter at the band, trim and lock vctrl that the
logic chooses at N = 20, found through a partial characterisation and the model's calibration
(benches/common/codes.sh). ref and fb reach the PFD through kit buffers with real edges, and vctrl is loaded by the
tuning stage's input and its 5 fF wire.

- Icp by code over vctrl from 0.15 to 0.55 V comes from the characterisation's DC sweep.
- The reference spur is read with spread off at the fb offset where the pump's own net charge per cycle is zero.
  The 250 MHz component V1 of vctrl is taken over whole cycles, and with the oscillator's local gain at the lock
  point from the same run's band table, the sideband of the narrowband FM is 20 log10(Kvco V1 / (2 fref)). The
  filter's leakage at 125 °C, which the pump also cancels in lock, is left out, so the ss figure understates the
  spur in lock.
- The static phase error is the fb offset at which the net charge per cycle is zero, at the reset code (0) and
  at the trimmed code, over 16 fixed seeds. Every device of the PFD, pump, bias, filter and kit buffers gets
  delvtrand = 15 mV / sqrt(nfin) times a seeded normal draw (a subcircuit's devices share one draw across its
  instances). The bench checks first that delvtrand moves a device's current exactly as the same gate shift does.
- The dynamic gain is the slope of the charge per cycle against phase error over 25 to 145 ps of either sign at
  the trimmed code, over Icp times the width.
- A 400 ps pulse at code 7, UP and then DN, gives the dummy node's largest distance from vctrl.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band, trim at N = 20 | 6, 3 | 11, 5 | 2, 2 | |
| Icp over codes 0 to 7 at V_mid | 26.4 to 75.0 µA | 19.7 to 55.1 µA | 35.6 to 101.7 µA | |
| largest up/down mismatch over codes and 0.15 to 0.55 V | 2.87 % | 8.86 % | 1.14 % | |
| reference spur, pump's own charge nulled, filter leakage left out, spread off, after trim | −94.9 dBc | −89.3 dBc | −88.5 dBc | at most −32 dBc |
| ripple at 250 MHz on vctrl | 3.8 µV | 8.8 µV | 7.2 µV | |
| static phase error, worst of 16 seeds (code 0 and trimmed code) | 90.1 ps (−90.1 and −58.2 ps) | 81.0 ps (−81.0 and −49.1 ps) | 91.9 ps (−91.9 and −67.2 ps) | at most 10 ps (stretch) |
| one sigma over the seeds, code 0 and trimmed code | 27.2 and 19.1 ps | 26.1 and 17.0 ps | 27.0 and 20.7 ps | |
| dummy node's idle offset from vctrl, worst seed | 93.6 mV | 106.2 mV | 69.7 mV | |
| dynamic gain, UP and DN | 0.992 and 0.996 | 0.982 and 0.987 | 0.981 and 0.984 | |
| dummy node from vctrl through a 400 ps pulse at code 7 | 154 mV | 100 mV | 240 mV | |
| charge of that pulse beyond Icp times width, UP and DN | −1.1 and −0.9 % | −1.5 and −1.1 % | −1.5 and −1.3 % | |
| CPU time of the bench | 7.3 min | 6.4 min | 12.3 min | |

Every column is the pump bench of the clean-clone run of commit 5e4f31d (schematic), the first with the triode in
the tuning leg, which moved the trim to codes 3, 5 and 2. At the pump's own zero-charge offset the spur lies some
55 dB inside its row at every corner. The static phase error under mismatch misses its stretch row by a factor of
nine. Under mismatch the idle difference of the up and down sources flows into the dummy follower, whose output
resistance puts dum tens of mV from vctrl, and each pulse first spends charge moving its source node from dum's
level to vctrl's (failure note "es_cp: static phase error under mismatch from the dummy node's offset"). Without
mismatch the zero-charge offset was −7.2 ps at code 0 and −3.1 ps at code 3 (tt, a development run of the bench at
the earlier lock point, 0.337 V). The dynamic gain lies within 2 % of 1 at every corner, so the model keeps Icp from
the DC sweep.

The idle bench (benches/pump/idle.sh) runs the characterisation's DC deck of the pump and bias alone, with every
control through its kit buffer and vctrl held by a source. With en high and no pulse at code 3, the pump's current
into or out of vctrl, the largest over 0.15 to 0.55 V, is 1.89 to 2.86 nA over the corners (2.86 nA at ff; idle
bench, clean-clone run of 88c607a, schematic), including the current of the 1 GΩ that the deck puts on every
node. The row cp_idle allows 100 nA: a pump that sinks 240 nA would need a return pulse each cycle whose ripple
through R (8.6 kΩ at R 20 % high) alone would put the reference spur at −32 dBc with 3 GHz/V of oscillator gain.

### Oscillator

es_vco (vctrl b0 b1 b2 b3 ckp ckn) is a differential ring of three es_vco_cell stages, the tuning stage
es_vco_v2i and the band decoder. The decoder sets fin group k (f1 to f15) for every band code up to 15 − k, so
band 0 carries every group and band 15 none. ckp and ckn are the third stage's outputs.

es_vco_v2i (vctrl vbp vbf) sets the current of the ring's six PMOS loads. Each load is two devices. Its tuned
part (34 fins, 560 Ω degeneration) is gated by vbp from a tuning diode that carries (vdd − vctrl) over r_tune
(700 Ω) in series with a PMOS in triode (40 fins, 80 nm, gate at vss), forced across them by an amplifier with
complementary input pairs and copied 1:1 through degenerated 288-fin devices. The tuning diode is four tuned loads
wide, so each load gets a quarter of the leg's current and the leg's noise reaches it with a current gain of a
quarter. Its fixed part (40 fins, 960 Ω) is gated by vbf, a copy of 4 (vdd / 2) / r_centre (10.1 kΩ) filtered by
1 MΩ and 4 pF (a pole at 40 kHz), so that the six loads share only the tuning leg's noise. Both parts scale as
vdd / R, which follows the ring's linear region over the corners. The ring's pull-up also has parts that R does
not set (its composite loads and skewed pairs), strongest with fast devices; the triode, which carries about a
third of the leg's drop at tt, makes the tuned current follow the devices too, so that a band's span keeps above
the band step with fast devices and R 20 % high (failure note crossings-ff-rc-high). The loads carry 129 to 320 µA
over the three corners' lock windows.

A 4 pF filter could not settle before the band search, which starts about 0.3 µs after reset. A start-up timer (3 MΩ
into 100 fF) therefore ties vbf straight to the fixed diode for the first 0.12 µs (ff) to 0.29 µs (ss) after the
supply comes up, while a replica of the fixed diode charges the capacitor. When the timer runs out, the capacitor is
switched onto vbf, which then moves by under 1 mV. vbf settles within 2 ns from 0 V (development transient runs,
schematic). If the supply ramps more slowly than the timer, the start-up switch never ties vbf to the fixed diode,
and vbf settles through the filter's 4 µs time constant after the supply settles, so you should then hold the loop's
reset for 20 µs (read from the timer's design, not simulated). The loads' gate leakage through the 1 MΩ filter
resistor moves vbf by 0.25 mV at tt and 0.6 mV at ss. The path from vctrl to the loads is flat to 7.7 GHz at tt, 3.0
GHz at ss and 17.7 GHz at ff (−3 dB, .noise deck's transfer, schematic).

The stage's noise referred to vctrl, which all six loads share, is 12.6 nV/√Hz white at tt, 16.3 at ss and 10.7 at
ff, against 76.7, 92.7 and 64.5 before the split (benches/noise/tune.sh at each corner's lock point, schematic,
.noise with the BSIM-CMG default noise parameters, since the kit's model cards carry none). The noise view below
gives what that costs in jitter.

es_vco_cell (in1p in1n in2p in2n outp outn vbp vbf f1 … f15) has two delay paths: in1 from the previous stage and
in2, the negative-skewed path, from the stage before that. vbp and vbf set the two parts of each PMOS load, and the
frequency falls as vctrl rises. fk = 1 switches fin group k onto both outputs, and 78 fixed fins on each output
place every band inside the coverage window. The groups give band steps of about 4 %; the top group, off only in
band 15, has 30 fins against 34, since the top steps reach 5.5 % with fast devices and R high.

es_vco_d2s (inp inn out) converts the ring's differential swing to a full-swing clock in phase with inp. One
drives the divider and one the output gate, each with the same load.

### Divider

es_mmd (ck p0 p1 p2 p3 p4 fdiv fdivh) divides by p[4:0] read as a binary number, 8 to 31. It is an extended-range
chain of 2/3 cells: es_div23_tspc at the oscillator rate, two es_div23 and es_mmd_ext. fdiv is the first cell's
modulus output, buffered. It is high for one oscillator period a division cycle and rises on the oscillator
edge where the first cell takes p0.

Every p bit is used at a modulus edge before fdiv rises, and p4 is registered on the third cell's modulus edge.
You may therefore change p right after fdiv rises, within 7 oscillator periods for moduli 14 to 31 and within
1 period where the old or the new modulus is under 14. A p written after an fdiv edge sets the length of the
division cycle that starts at the next fdiv edge. In the logic's routed layout (make flow, one run, kit's slow
Liberty corner) p settles 224 ps after fdiv, 1.2 oscillator periods at 5.5 GHz: within the 7 periods for moduli 14
to 31, but not within the 1 period where the old or the new modulus is under 14, which the logic sets only on
entering and leaving GAIN.

Each 2/3 cell (ck modin p ckout, then fdiv for the first cell or modout for the others) divides ck by 2, or by 3
once a division cycle when modin is high and p = 1. Its state is two TSPC flip-flops, o and m. The cell takes
p only on the edge where m rises, and m is its modulus output to the cell before it, high for one ck period.
The cells need no reset, because every state leads into the count.

es_mmd_ext (ck ld p3 p4 modout ckprev half) is the last cell. It takes p4 on the rising edge of ld, the modulus
output of the cell before it, once a division cycle. With p4 = 1 it is a plain last cell with modin high. With
p4 = 0 it is held with its modulus output high, so that the cell before it ends the chain and the modulus is 8 to
15.

es_mmd_ext also makes the half-cycle tap fdivh for the logic's missing-edge detector. Every edge in the chain
lies a fixed number of oscillator periods before the next fdiv rise, so the tap is the OR of two TSPC flip-flops:
one clocked on the falling edge of the second cell's output (ckprev) rises 9 periods before fdiv in cycles of 12
to 23, and one clocked on the third cell's output rises 15 periods before fdiv in cycles of 24 to 31. fdivh
therefore rises once a division cycle, at 0.374 to 0.627 of it over moduli 14 to 28 at 5.5 GHz at tt, ss and
ff, with no glitch while the modulus steps by −3 to +4 each cycle (divider bench run alone at each corner,
schematic; the vco bench's div_tap rows hold it at both temperature ends). Under modulus 12 it stays low; the
logic arms the detector only with the loop closed, where the modulus is 14 to 26.

Every stage is rated to 1.1 times the oscillator's highest frequency at every corner and temperature
(div_margin).

### Output gate and buffer

es_clkgate (ck en ckg) passes ck to ckg while en is high. en is asynchronous and is taken by a flip-flop on the
rising edge of ck and then by a latch that is open while ck is low, so ckg starts and stops only in a low phase
of ck.

es_outbuf (in out) is a non-inverting two-stage tapered inverter chain from the gate to the clock spine input,
sized for equal rise and fall into 30 fF and the 10 fF wire of clk_out.

The buffer bench (benches/buffer/) runs the ring itself, set to 5.5 GHz by the logic's band search at V_mid and a
secant on vctrl, through es_vco_d2s into the gate, the buffer and the spine load. It toggles gate_en through a kit
buffer 16 times, each enable and each disable 1/16 of the clock period later in the cycle than the one before. The
shortest high or low phase at clk_out was 82.5 ps at tt, 82.7 ps at ss and 83.3 ps at ff against the 70 ps row,
with no glitch or runt (single runs of the buffer bench at each corner, schematic). No enable or disable shortens
a phase: the shortest one is the clock's own low phase, which es_vco_d2s makes 85.2 to 86.3 ps long and the gate
and buffer shorten by 2.5 to 3 ps. The figure below shows the enable and disable that gave the shortest phase at
tt.

![Gate enable and disable at 5.5 GHz, tt](plots/gate_tt.png)

### Block figures

Every figure in this table is schematic and comes from the clean-clone CI run of commit 2b5e730 unless its row
names another run. The CI run of f1aac7d, after es_lf's two-diode mid level, gave the pump, buffer and divider
figures unchanged, moved the oscillator's frequencies by under 0.5 % and its least overlap from 23.3 to 22.9 %. The
rows of es_cp, es_vco, es_mmd and es_clkgate give the clean-clone run of commit 5e4f31d, the first with the triode in
the tuning leg.

| block | devices | figures | run |
|---|---|---|---|
| es_pfd | 38 | reset time 49.7 ps at tt, 65.9 ps at ss and 39.2 ps at ff; 25.6, 30.8 and 22.3 ps from the input edge to the pump switching | model bench characterisation |
| es_cp | 81 | Icp 26.4 to 75.0 µA for codes 0 to 7 at V_mid at tt, 19.7 to 55.1 µA at ss and 35.6 to 101.7 µA at ff; up/down mismatch over 0.15 to 0.55 V 2.87 % at tt, 8.86 % at ss and 1.14 % at ff, against 3 %; reference spur, pump's own charge nulled, filter leakage left out, −94.9, −89.3 and −88.5 dBc after trim (codes 3, 5 and 2); enabled with no pulse, at most 2.86 nA into or out of vctrl at code 3 (ff) | pump bench, run of 5e4f31d; idle bench, run of 88c607a |
| es_lf | 70 | precharge levels V_lo and V_hi 0.227 to 0.471 V at tt, 0.224 to 0.467 V at ss and 0.231 to 0.476 V at ff over both temperature ends, against 0.22 and 0.48 V; precharge error at the count window at most 0.088 mV (ss, 125 °C), against 1 mV | lf bench, CI run of f1aac7d |
| es_bias | 10 | 20 µA each to icp and ipre by design at tt; the pump's Icp by code above is measured through it | pump bench |
| es_vco (3 x es_vco_cell, es_vco_v2i and the decoder) | 258 | band 0 at V_hi to band 15 at V_lo: 3.66 to 7.38 GHz at tt, 3.12 to 5.88 GHz at ss and 4.24 to 9.26 GHz at ff at −40 °C, and 3.74 to 6.99, 3.20 to 5.65 and 4.28 to 8.59 GHz at 125 °C; least band overlap 28.2 % (ff, 125 °C); 2.27 mW with both converters near 4.95 GHz at tt, −40 °C; step from band 7 to band 8 over the lock window at least 3.33 % (ss) to 4.51 % over the corners | vco bench, run of 5e4f31d; bands bench, run of 88c607a (model on the band tables) |
| es_vco_d2s | 6 each | full-swing clock to the divider and the gate; its low phase at 5.5 GHz is 85.2 to 86.3 ps, the shorter one | buffer bench, single runs at each corner |
| es_mmd (es_div23_tspc, 2 x es_div23, es_mmd_ext) | 179 | moduli 8 to 31; divides correctly at 17 GHz at tt, 12 GHz at ss and 19 GHz at ff at both temperatures, the first and only frequency tried, so these are lower bounds; half-cycle tap at 0.374 to 0.627 of the cycle over moduli 14 to 28, no glitch, with its kit buffers loaded by the routed logic's first clock-tree level | vco bench, run of 5e4f31d |
| es_clkgate | 32 | shortest output phase through 16 enables and 16 disables at 5.5 GHz from the ring through es_vco_d2s: 82.8 ps at tt, 82.7 ps at ss, 83.3 ps at ff | buffer bench, run of 5e4f31d |
| es_outbuf | 4 | 0.134 mW for gate and buffer with the gate open at 5.5 GHz at tt (0.119 at ss, 0.126 at ff) into 30 fF and 10 fF of wire | buffer bench, single runs at each corner |

## Logic

The logic (`rtl/`, top es_ctrl) runs in four asynchronous clock domains: the reference (ref_clk, 250 MHz
after the reference buffer), the divider output (fdiv), the divider's half-cycle tap (fdiv_half) and the APB
clock (pclk, 100 MHz). presetn resets all four at once, and each domain leaves reset through its own
synchroniser. The sequencer, the band search, the
gain count, the trim and the lock detector run on the reference. The modulator, the triangle and the
missing-edge detector run on fdiv, and the register block and the clock monitors on pclk.

| port | direction | width | description |
|---|---|---|---|
| ref_clk | in | 1 | reference, from es_pll's reference buffer |
| fdiv | in | 1 | divider output from es_pll, whose rising edge is the timing edge |
| fdiv_half | in | 1 | the divider's half-cycle tap (es_pll's fdivh), for the missing-edge detector |
| pclk, presetn | in | 1 | APB clock, and reset (active low, asynchronous assert) |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 8, 32 | APB request, byte address |
| prdata, pready, pslverr | out | 32, 1, 1 | APB response (pready is always 1) |
| band | out | 4 | oscillator band code (b3..b0) |
| trim | out | 3 | pump trim code (t2..t0) |
| pre, s | out | 1, 2 | precharge enable and level (s1 s0) |
| en | out | 1 | pump enable |
| pfd_rst | out | 1 | PFD reset (rst) |
| gate_en | out | 1 | output gate enable |
| p | out | 5 | divider modulus (p4..p0), changed right after each rising edge of fdiv |
| lock | out | 1 | lock flag |

Connect band to b3..b0, trim to t2..t0, s to s1 s0, pfd_rst to rst and p to p4..p0 of es_pll, and the other
analog outputs to the es_pll inputs of the same name.

### Layout

es_ctrl goes through the kit's stock OpenROAD flow (ORFS, asap7 platform) by flow/flow.sh with flow/config.mk and
flow/constraint.sdc: synthesis at the slow corner, placement, clock tree and routing with repair at both the slow
and the fast Liberty corners, and a 5 % derate on cell and net delays. The constraints clock ref_clk at 250 MHz,
fdiv and fdiv_half at the oscillator's top 5.5 GHz over modulus 8 (GAIN's fastest), and pclk at 100 MHz, the four
asynchronous to each other. The flow bench times the routed layout with its OpenRCX parasitics at each corner and
counts the router's violations; in the CI run (the clean-clone `.ci/run` of commit f1aac7d) it took 951 s of wall
time on two threads. The flow's `make lvs` fails as installed, so the routed layout is not compared
with its netlist. The synth bench (flow/synth.sh) times the netlist that the logic's power steps synthesise with
OpenSTA against the same constraints at the same two corners, before layout: no wires and ideal clocks. Its worst
setup path is a recovery check from a reset register with a fanout of 207, whose 1.75 ns input slew lies beyond the
Liberty tables, so that figure is an extrapolation; the flow bench times the repaired and routed layout.

| figure | value | limit | run |
|---|---|---|---|
| worst setup slack, slow and fast corners | 0.074 ns (slow) | at least 0 | flow bench, CI run (extracted layout of the logic) |
| worst hold slack, slow and fast corners | 0.016 ns (fast); 0.030 ns at slow | at least 0 | flow bench, CI run (extracted layout of the logic) |
| violations after detailed routing | 0 | at most 0 | flow bench, CI run |
| before layout: worst setup slack of the synthesised netlist, no wires, ideal clocks, slow and fast corners | 0.215 ns (slow); 0.794 ns at fast | at least 0 | synth bench, clean-clone run of 88c607a (synthesised netlist) |
| cells, cell area, core area | 8849, 1079 µm², 2455 µm² (49.5 µm square) | | flow bench, CI run |
| logic power locked at N = 20, APB idle, typical corner: routed netlist with its wires and clock tree | 0.542 mW | | flow bench, CI run (extracted layout of the logic) |
| the same from the synthesised netlist, no wires or clock tree | 0.286 mW | | loop bench at tt, CI run (the same steps) |

The supply power row adds the logic from its synthesised netlist, as the specification's row describes it; the
routed netlist's clock tree and wires take 0.256 mW more, which would put the supply power at tt at 2.70 mW
against at most 14 mW. docs/plots/flow_routed.png shows the routed block.

### Sequencer

The sequencer starts when you set CTRL.START and returns to RESET whenever you clear it. It first lets the
bias settle, then finds the band by a binary search at V_mid with the divider at NINT. Each of the four steps
settles for 32 reference cycles, counts fdiv over 256 and keeps the trial bit when the count does not exceed
the target. In GAIN it counts fdiv over 512 reference cycles at V_lo and again at V_hi with the divider at
modulus 8, which gives the band's slope S = c_lo − c_hi. CHECK needs both the target and 0.995 of it between
the two counts and tries one neighbouring band once before it gives up. The trim code k is then the number of
thresholds j = 1 to 7 for which 8 S r^(j − 1/2) is below G N, where N includes the fraction and r = 1.17. The
loop closes from the precharge level nearest the target.

| state | code | band | pre | s1 s0 | en | pfd_rst | gate_en | p | how it leaves |
|---|---|---|---|---|---|---|---|---|---|
| RESET | 0 | held (8 after presetn) | 1 | 01 (V_mid) | 0 | 1 | 0 | NINT | to BIAS once START is set |
| BIAS | 1 | 8 | 1 | 01 | 0 | 1 | 0 | NINT | to SEARCH after 64 reference cycles |
| SEARCH | 2 | trial code, from 8 | 1 | 01 | 0 | 1 | 0 | NINT | to GAIN after four steps of 32 + 256 + 4 cycles |
| GAIN | 3 | chosen band | 1 | 00 (V_lo), then 10 (V_hi) | 0 | 1 | 0 | 8 | to CHECK after two counts of 32 + 512 + 4 cycles |
| CHECK | 4 | chosen band | 1 | 01 | 0 | 1 | 0 | 8 | to CLOSE after the trim (8 cycles), to GAIN on the neighbouring band once, or to ERROR with CAL_RANGE |
| CLOSE | 5 | chosen band | 1 | level nearest the target | 0 | 1 | 0 | modulator | to WAIT_LOCK after 32 cycles, to SEARCH for a new ratio outside the band's window |
| WAIT_LOCK | 6 | chosen band | 0 | 01 | 1 | 0 | 0 | modulator | to LOCKED when the lock detector agrees, after 1000 cycles to SEARCH and the second time to ERROR with CAL_LOCK, to HOLDOVER when the reference is lost, to SEARCH for a new ratio outside the band's window |
| LOCKED | 7 | chosen band | 0 | 01 | 1 | 0 | 1 | modulator, with spread | on loss of lock LOL is set, and with AUTO_RELOCK it goes to SEARCH, to HOLDOVER when the reference is lost, to SEARCH at once for a new ratio outside the band's window |
| HOLDOVER | 8 | frozen | 0 | 01 | 0 | 1 | 0 | modulator, triangle frozen | to CLOSE after 64 cycles of a running reference, then straight to WAIT_LOCK |
| ERROR | 9 | held | 1 | 01 | 0 | 1 | 0 | NINT | to RESET when START is cleared |

Each output follows its state one reference cycle later, and the trim code holds its value outside CHECK. s is
unused while pre = 0. In CLOSE from HOLDOVER, pre stays 0, because the filter still holds vctrl. The modulator
takes over p one fdiv cycle after its release, and the triangle runs only while SSC_EN is set.

While START is set, a new NINT or NFRAC that you apply with CTRL reaches the modulator only through the
sequencer. In CLOSE, WAIT_LOCK and LOCKED it keeps the band, the trim code and the lock while the new target
and 0.995 of it lie between the band's c_hi and c_lo, the same count check as in CHECK, and the loop then pulls
the output to the new frequency with the gate open. Otherwise gate_en and the lock flag fall at once, the band
and the pump follow one cycle later, the modulator takes the new ratio after that, and the sequencer calibrates
again from SEARCH without setting LOL. A new ratio during SEARCH, GAIN or CHECK restarts the search, and one
that arrives in HOLDOVER is checked in CLOSE. In the logic bench (model with the Verilated logic, tt test
parameters) a step of 1e-4 of N kept the lock and the open gate, and steps of 10 % up and down from 5.0 GHz
closed the gate before the divider took the new ratio and locked again in the new band 10.3 µs after the CTRL
write.

The lock detector counts fdiv cycles minus reference cycles. Lock is declared when that difference stays within
one count over 8 windows of 32 reference cycles. Loss of lock is a move of 2 or more from the value at lock.
Without AUTO_RELOCK the sequencer stays in LOCKED after a loss of lock, and LOCK reads 0 until the lock
detector agrees again.

### Reference loss and cycle slips

While the loop is closed, the missing-edge detector samples on each fdiv edge a 2-bit Gray count of the falling
reference edges, and on each rise of the divider's half-cycle tap fdivh a count of the rising reference edges.
At the first sample that finds no new edge, it turns the pump off, resets the PFD and closes the gate without
waiting for the reference domain. The tap rises near the middle of the cycle, so a reference that stops low is
seen as soon as one that stops high: in the logic bench (model with the Verilated logic, tt test parameters) the
gate closes 2.25 ns after the first missing edge of a reference that stops low and 2.00 ns after one that stops
high, within the reference period of 4 ns. The detector then watches four more fdiv periods. If the reference
is running, the event is a cycle slip and takes the loss-of-lock path. Only a reference that stays silent leads
to HOLDOVER, where the codes and the filter's voltage are held until the reference returns.

While SEARCH and GAIN count, a run of 8 fdiv edges without a reference edge discards the counts and restarts
SEARCH. The clock monitors in the pclk domain set STATUS.REF_LOST or STATUS.OSC_STOPPED when their clock,
divided by 16, has not toggled for 32 pclk cycles (320 ns).

### Modulator

The modulator es_mash is a MASH 1-1-1 with 24-bit accumulators, clocked by fdiv, whose output p = Nint + y
(y from −3 to +4) is registered on the rising edge of fdiv. It is held in reset until CLOSE, and p follows
NINT until then. The triangle subtracts its offset from N before the modulator. It rises by SSC_STEP a cycle for
4096 cycles and falls for 4096, and it starts and stops only at its zero. In the closed-loop benches the
modulator runs inside ngspice through d_cosim on Icarus. Its synthesised netlist alone has 445 ASAP7 cells and
draws an estimated 0.030 mW at 250 MHz with constant inputs (OpenSTA on the typical Liberty, activity from a
simulation of that netlist).

### Registers

The register block sits on the APB in the pclk domain. Registers are 32 bits wide at the byte offsets below.
The map is kept in one source, from which the C header `sw/es_regs.h` and the SystemVerilog package
`rtl/es_regs_pkg.sv` are generated (`make regs`).

| offset | register | contents |
|---|---|---|
| 0x00 | CTRL | start, auto-relock and spread enable |
| 0x04 | NINT | integer part of N |
| 0x08 | NFRAC | fractional part of N |
| 0x0C | SSC_STEP | triangle step |
| 0x10 | CAL | gain target G |
| 0x14 | STATUS | state, lock and error flags, band and trim |
| 0x18 | COUNT | last search and gain counts |

| register | field | bits | access | reset | description |
|---|---|---|---|---|---|
| CTRL | START | 0 | rw | 0 | calibrate and lock while 1, and return the sequencer to RESET when 0 |
| CTRL | AUTO_RELOCK | 1 | rw | 0 | recalibrate after a loss of lock |
| CTRL | SSC_EN | 2 | rw | 0 | down-spread on, taken at the triangle's zero |
| NINT | NINT | 4:0 | rw | 20 | integer part of N, 14 to 28 with the modulator |
| NFRAC | NFRAC | 23:0 | rw | 0 | fractional part of N in units of 2^−24 |
| SSC_STEP | STEP | 15:0 | rw | 0 | triangle step a cycle in units of 2^−24 |
| CAL | G | 9:0 | rw | 372 | gain target in 8.2 fixed point (93.0) |
| STATUS | STATE | 3:0 | ro | 0 | sequencer state (see Sequencer) |
| STATUS | LOCK | 4 | ro | 0 | lock flag |
| STATUS | LOL | 5 | w1c | 0 | loss of lock seen since last cleared |
| STATUS | REF_LOST | 6 | ro | 0 | reference stopped, live from the pclk monitor |
| STATUS | OSC_STOPPED | 7 | ro | 0 | divider output stopped, live from the pclk monitor |
| STATUS | CAL_RANGE | 8 | ro | 0 | calibration error: no band holds the target |
| STATUS | CAL_LOCK | 9 | ro | 0 | calibration error: no lock after two tries |
| STATUS | HOLDOVER | 10 | ro | 0 | reference missing, codes frozen |
| STATUS | APPLY_BUSY | 11 | ro | 0 | configuration not yet taken by the ref and fdiv domains |
| STATUS | BAND | 15:12 | ro | 8 | oscillator band code (mid-range until the search) |
| STATUS | TRIM | 18:16 | ro | 0 | pump trim code k |
| COUNT | C_LO | 10:0 | ro | 0 | gain count at V_lo, modulus 8, 512 reference cycles (saturates) |
| COUNT | C_HI | 21:11 | ro | 0 | gain count at V_hi, modulus 8, 512 reference cycles (saturates) |
| COUNT | SEARCH | 31:22 | ro | 0 | last band-search count at NINT, 256 reference cycles (saturates) |

The configuration registers (CTRL, NINT, NFRAC, SSC_STEP and CAL) take effect when you write CTRL. Write the
data registers first and CTRL last, and write CTRL again only when STATUS.APPLY_BUSY reads 0. For a spread of
d percent at ratio N, SSC_STEP is d / 100 × N × 2^24 / 4096, rounded, because the triangle climbs for 4096
steps and then falls for 4096.

## Bring-up

The bring-up code in `sw/` is plain C99 and reaches the registers through a small table of callbacks, so the
same code runs on a chip and through the model. You fill an `es_hw` with your own register read and write and a
microsecond wait, and call `es_bringup` with the output frequency and the spread. `make sw` builds
`build/lib/libes_bringup.a`.

```c
es_hw hw = { ctx, my_read32, my_write32, my_wait_us };
es_status status = es_bringup(&hw, 5.0e9, 0.5);   /* 5.0 GHz, 0.5 % down-spread */
```

`es_bringup` takes these steps:

1. It checks that the target lies within 4.4 to 5.5 GHz and the spread within 0 to 0.5 %, and works out NINT,
   NFRAC (24 bits, rounded) and SSC_STEP from N = target / 250 MHz.
2. It waits until STATUS.APPLY_BUSY reads 0.
3. It writes NINT, NFRAC, SSC_STEP and CAL (G at its reset value), then CTRL = 0, which returns the sequencer
   to RESET, and waits for APPLY_BUSY again.
4. It clears a stale LOL and writes CTRL with START and AUTO_RELOCK set, and SSC_EN set when the spread is not
   zero.
5. It reads STATUS every 1 µs, at most 200 times, and returns as soon as the state is final.

| status | meaning |
|---|---|
| ES_OK | locked (STATE is LOCKED and LOCK is set) |
| ES_ERR_RANGE | target or spread outside its range, or CAL_RANGE: no band holds the target |
| ES_ERR_LOCK | CAL_LOCK or the ERROR state: the loop did not lock after two tries |
| ES_ERR_REF | REF_LOST, HOLDOVER or the HOLDOVER state: the reference is missing |
| ES_ERR_TIMEOUT | no final state within 200 polls, or a configuration that was never taken |

A missing reference is reported first, because every other flag is stale without it. The 200 µs of polling is
eight times the 25 µs lock time and five times the slowest failing path.

While the loop is locked, `es_spread(hw, pct)` turns the spread on at a new depth or off (pct = 0). The logic
switches at the triangle's zero, so no frequency step reaches the output. The depth is taken when the spread
turns on, so turn it off before you change the depth. `es_check(hw)` returns ES_OK while locked, and
`es_read_status(hw, &report)` decodes STATUS into an `es_report`.

While the loop is locked, `es_retarget(hw, target_hz, pct)` moves it to a new target without a restart. It
checks the range as `es_bringup` does, writes NINT, NFRAC and SSC_STEP, and rewrites CTRL with START kept, so
that the logic applies its rule for a new ratio (see Sequencer). It then polls STATUS as `es_bringup` does and
returns the same status codes. A target inside the band's window returns ES_OK at the first poll, and one
outside it returns once the loop has calibrated and locked again. Unless the loop is locked, it writes nothing
and returns what es_check returns.

The model bench runs the bring-up code through the model in four cases. A cold start at 5 GHz must return
ES_OK. The spread is then turned on at 0.5 % and off again, and the lock must hold. The reference is removed
for 5 µs, during which es_check must report ES_ERR_REF or STATUS must read HOLDOVER, and the loop must be locked
again within 40 µs of its return. Finally a 5.5 GHz target on a ring whose bands stop 10 % short of it must end
in ES_ERR_RANGE.

## Model

The model (`model/`, C++17) simulates the loop edge by edge around the logic itself, es_ctrl compiled by
Verilator. Between edges the filter is solved in closed form for the pump's constant current into R-C1-C2, and
the ring's phase is the integral of its measured frequency f(band, vctrl). The divider drops edges above its
measured limit. Every parameter comes from the block benches of one corner, through a parameter file of one
record a line. `make all` builds the program `build/bin/es_model` with the rest of the project, and
`make model-test` runs its unit tests.

| command | what it does |
|---|---|
| `es_model bench PARAMS [--sweep-step DN] [--noise FILE [--noise-out SPECTRA]]` | runs the model bench's cases and prints its figures (below), with the noise records the random jitter by source |
| `es_model calibrate PARAMS --ratio N [--spread PCT]` | runs a cold start through the logic and prints band, trim, c_lo, c_hi, the locked vctrl (vctrl_lock_v) and lock_time_us |
| `es_model step PARAMS --band B --trim K --ratio N --vctrl V --vc1 V --step-ps X --cycles C [--out FILE]` | runs the closed loop with the codes forced from a given filter state and phase step, writes the PFD phase error of each cycle and prints start_error_ps, end_error_ps and correction_pct |
| `es_model agree [PARAMS] MODEL_PHASE TRANSISTOR_PHASE` | prints agreement_pct, 100 rms(e_tr − e_model) / rms(e_tr) over the cycles that both phase files hold |
| `es_model linear PARAMS --band B --trim K --ratio N` | prints the linear view at one point: the lock point, the oscillator's gain, Icp, the crossover, the −3 dB bandwidth and the phase margin |
| `es_model trace PARAMS --ratio N [--spread PCT] [--spread-at-us T] [--stop-us T] --out FILE` | writes frequency, vctrl, codes and state at each reference cycle of a cold start |
| `es_model bands PARAMS --from A --to B` | prints the step from band A to band B at V_lo, V_mid and V_hi, 100 (f_B / f_A − 1) in %, and its least (band_step_pct); a partial file with the two bands serves. The bands bench (benches/model/bands.sh) runs it on bands 7 and 8 and prints band_carry_step_pct: +3.81 % at tt (model on the schematic tables of bands 7 and 8, `signoff sim signoff/euphony.toml bands --corner tt`) |

Figures go to standard output as `name = number` lines and progress to standard error. In `step`, `--tref S`
can take the place of `--step-ps` and gives the first reference edge directly.

The bench command runs these cases at the parameters' corner:

- cold starts from reset over N = 17.6 to 22 in steps of DN (0.02 unless you give one), spread off and on,
  which give lock_time_us and the DR-1 figures
- the linear view at N = 17.6, 17.95, 18.95, 20, 21.95 and 22 with the band and code that the logic chose
  (bw_min_mhz, bw_max_mhz, pm_min_deg, and the band, code, gain, Icp, bandwidth and margin at each ratio), and
  again at ratios that put the lock point near V_lo and V_hi (DR-9)
- at the same six ratios, the local gain at the lock point over the gain that the trim counted
  (gain_ratio_min, gain_ratio_max, DR-13), where a ratio that does not lock reads 0 in the least and infinity in
  the greatest
- a 0.5 % spread at N = 20 (spread_peak_pct, spread_period_cycles, spread_unlocks)
- the design review's cases: N = 22 from the fast rail (DR-2), the gain count with its phase swept (DR-3) and
  the reference stopped high and low while locked (DR-6)
- the four bring-up cases through the C code (bringup_passed)

The sign-off command runs the model bench at one corner:

```
signoff sim signoff/euphony.toml model --corner tt
```

It characterises the blocks on their transistor netlists at that corner, every band on the seven points that
the logic reads at a 4 ps time step, writes the parameter file and then runs `es_model bench` on it.

The model bench of the clean-clone run of commit 5e4f31d, the first with the triode in the tuning leg, gave the
figures below, each from the model on the schematic block measurements of its own corner (tt 25 °C, ss 125 °C,
ff −40 °C). Before it (CI run of b947b9d, same as f1aac7d) the bench gave bandwidths of 8.33 to 9.95 MHz (tt),
8.43 to 9.69 MHz (ss) and 8.47 to 9.89 MHz (ff), phase margins of at least 61.0°, 59.7° and 59.0°, codes 3 and 4,
4 and 5, and 3 and 4, and random jitter of 1.90, 2.51 and 1.39 ps.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| reset to lock flag, worst ratio | 10.77 µs | 10.77 µs | 10.77 µs | at most 25 µs |
| cold starts that lock, N = 17.6 to 22 by 0.02, spread off and on | every one | every one | every one | every one |
| bandwidth after trim over the six ratios | 8.34 to 9.32 MHz | 8.47 to 9.91 MHz | 8.70 to 10.08 MHz | 6 to 12 MHz |
| least phase margin over the six ratios | 61.2° | 59.4° | 59.1° | at least 55° |
| band and trim code at N = 17.6 to 22 | bands 3 to 9, code 3 | bands 8 to 15, codes 5 and 6 | bands 0 to 4, codes 2 and 3 | codes 1 to 6 |
| local gain at the lock point over the counted gain, six ratios | 0.966 to 1.003 | 0.958 to 0.998 | 0.999 to 1.023 | 0.85 to 1.15 |
| peak down-spread | 0.5006 % | 0.5006 % | 0.5008 % | 0.45 to 0.55 % |
| triangle period | 8192.6 cycles | 8191.6 cycles | 8191.2 cycles | 8110 to 8274 cycles |
| losses of lock while spreading | 0 | 0 | 0 | 0 |
| bring-up cases passed | 4 of 4 | 4 of 4 | 4 of 4 | 4 |
| random jitter, 10 kHz to 100 MHz (model estimate, see below) | 2.00 ps | 2.66 ps | 1.45 ps | at most 5 ps |
| wall time of the bench (characterisation, noise view) | 599 s (487 s, 106 s) | 571 s (457 s, 109 s) | 589 s (452 s, 131 s) | |

The gain ratio is the slope of the measured f(band, vctrl) at the lock vctrl divided by the chord
8 fref (c_hi − c_lo) / (512 (V_hi − V_lo)) that the logic's own gain counts and the measured precharge window
give. The trim counts that chord, so a ratio near 1 means the trim sets the bandwidth that the loop has.

### Random jitter

ngspice's devices are silent in a transient and it has no periodic noise analysis, so the random jitter is an
estimate from simulated sensitivities and device noise. Every noise figure uses the BSIM-CMG default noise
parameters, since the kit's model cards carry none. The model bench runs the noise view at each corner after
the characterisation, at the lock point that the logic chooses at N = 20 (`es_model calibrate`), with three
block runs (benches/noise/):

- ring.sh: 16 pairs of ±0.5 fC charge kicks into one ring node in one transient give the impulse sensitivity
  (the time shift per charge over the cycle, read three cycles after each kick against a common period), and
  .noise at 12 bias points of the cycle, with the six ring nodes, vbp and vbf held, gives each point's white and
  flicker noise current. Together they give the free-running phase noise of the ring's own devices.
- tune.sh: .noise of es_vco_v2i into the ring's loads, the part that all six loads share, referred to vctrl.
- frontend.sh: .noise of the pump's output with UP and DN both on and the bias's share of it, weighted in the
  model by the on-time (the reset overlap over the reference period), the filter resistor's 4kTR, and the edge
  jitter of the PFD and the divider's output from the noise at their switching threshold over the edge's slope.
  The reference floor is stated, −150 dBc/Hz at 250 MHz, and not simulated.

`es_model bench PARAMS --noise FILE --noise-out SPECTRA` shapes each source with the loop's linear view at that
lock point: the ring and the tuning stage through 1 − H, the pump, bias, resistor, edges and reference through
N H. It integrates 10 kHz to 100 MHz at 5.0 GHz with spread off, and prints rj_ps with a line for each source.
tj_spread_ps adds the MASH 1-1-1 quantisation with a 0.5 % spread on, from the logic's modulator and triangle
replayed bit for bit.

| source, ps rms | tt | ss | ff |
|---|---|---|---|
| ring devices, by impulse sensitivity | 1.70 | 2.36 | 1.19 |
| tuning stage es_vco_v2i | 0.86 | 1.04 | 0.65 |
| pump, on-time weighted | 0.35 | 0.40 | 0.30 |
| bias | 0.017 | 0.096 | 0.005 |
| filter resistor | 0.46 | 0.47 | 0.39 |
| PFD and divider edges | 0.14 | 0.18 | 0.13 |
| reference floor (stated) | 0.10 | 0.09 | 0.10 |
| random jitter, root sum of squares (limit 5, stretch 4) | 2.00 | 2.66 | 1.45 |
| with the modulator's quantisation and 0.5 % spread on | 3.94 | 3.82 | 4.97 |

Every column is the model bench of the clean-clone run of commit 5e4f31d (model estimate from schematic .noise with
the BSIM-CMG default noise parameters and impulse sensitivities of the same corner); in the CI run of 2b5e730,
before the triode in the tuning leg, the tuning stage gave 0.72, 0.86 and 0.55 ps and the whole 1.90, 2.51 and 1.39
ps. In an earlier model bench run at tt, alone, on the ring before the triode in its tuning leg, ring.sh gave −83.9
dBc/Hz at 1 MHz free-running for the ring's own devices. The worst corner is ss, with 2.66 ps, so both the 5 ps row
and the 4 ps stretch row are met.

![Phase noise by source at ss](plots/noise_ss.png)

The plot is made by `docs/plots/make_noise_plot.sh` from the spectra that the model bench of the run of 5e4f31d
wrote at ss.

`make noise-check` checks the impulse sensitivity outside CI. It injects a seeded white current of
4e-22 A²/Hz into one ring node, a sample every 2 ps, over 995 cycles at tt, and compares the growth of the
timing variance against a run with no current with what the measured sensitivity predicts for that density. In
its one run (about 52 CPU-minutes, band 7 at 0.3375 V, on the ring before the tuning stage was split into a tuned
and a fixed part; the ring cell's delay devices are the same) the measured diffusion was 2.72e-16 s²/s, ±0.36e-16
between quarters of the record, against 2.42e-16 predicted, a ratio of 1.12. Applied to the very samples that were
injected, the sensitivity gives a ratio of 0.991. It has not been rerun on the split stage.

![Cold start through the model at tt](plots/coldstart_tt.png)

The plot is a cold start at N = 20 through the model on the tt parameter file of the clean-clone CI run of commit
6e4e445 (schematic block measurements), made by `docs/plots/make_coldstart.sh` from `es_model trace`. The lock
flag rises 10.77 µs after the reset is released, in band 7 with trim 3.

## Closed loop

The loop bench checks the whole analog part on transistors around the codes that the logic would choose. At
each corner it first measures the blocks for the model, as the model bench does but with the bands at a 3 ps time
step, and runs the logic's own band search and gain count through the model at N = 20 (`es_model calibrate`). It
measures only the bands that the search reads: band 0, where the ring runs in reset, and band 8 with the other
blocks, then each band that the calibration names (need_band) until it locks. That gives the band, the trim code
and the model's lock vctrl. The bench then solves the operating point of the reference buffer, the control buffers,
the PFD, the pump, the bias and the filter with vctrl held at that voltage and the pump at that code. Every node
of this operating point, vdd and the sources included, is the start set of both lock runs, and only the ring and
the divider start from uic. Four short open-loop runs of the whole analog part go side by side, secant steps
find the vctrl that gives 5.000 GHz, and a long open-loop run checks that preset to 0.3 mV and gives the fdiv
edges for the phase step.

Two closed loops then run from the preset. The transistor run simulates every block as transistors, with the
modulator in Icarus through d_cosim, for 20 reference cycles after a 60 ps phase step (the reference ahead of
fdiv). The settling run keeps the PFD, pump, filter and bias as transistors and replaces the oscillator and
divider by a d_osc fitted to the open-loop runs of the same corner. It starts with the trim one code low where a
lower code exists and the preset 1 mV high, and runs for 100 reference cycles beside the long open-loop run and
the transistor run. Either run fails unless, at the release, dum is within 2 mV of vctrl and pbu within 2 mV of
its operating point (design review, case DR-7). The model finally runs the same phase step with the same codes,
started at its own lock vctrl so that it also starts in frequency lock. Its agreement is the rms difference of
the per-cycle phase error from the transistor run's, over the rms of the transistor run's.

The table gives the loop bench of the clean-clone run of commit 5e4f31d, the first with the triode in the tuning
leg. Its figures are schematic, except the agreement and the model's own lines, which compare the model on the same
run's block measurements with the transistor run. At each corner the bench characterised five bands on the seven
points that the logic reads and took the band, the trim and the start of the preset search from the calibration on
them. Brackets give the CI run of f1aac7d, before the triode (b947b9d gave the same), on the rows that the triode
moved most.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| band, trim code | 6, 3 (7, 4) | 12, 5 (11, 5) | 2, 2 (3, 4) | | logic through the model |
| bands characterised (0, 8 and those the search read) | 0, 8, 4, 6, 7 | 0, 8, 12, 14, 13 | 0, 8, 4, 2, 3 | | model, `es_model calibrate` |
| model's lock vctrl | 0.2937 V | 0.3320 V | 0.3400 V | | model, `es_model calibrate` |
| preset vctrl | 0.2941 V | 0.3340 V | 0.3410 V | | open-loop runs and long run |
| oscillator gain at the preset | −2.37 GHz/V | −2.25 GHz/V | −2.64 GHz/V | | open-loop runs |
| dum from vctrl and pbu from its operating point at the release | 0.34 mV, 0.03 mV | 0.15 mV, 0.06 mV | 0.10 mV, 0.02 mV | within 2 mV | transistor run |
| phase step at the start | 60.5 ps | 60.1 ps | 60.2 ps | at least 40 ps | transistor run |
| error reduction, last 5 of 20 cycles against the start | 77.6 % (81.7) | 85.9 % (88.9) | 70.5 % (76.4) | at least 50 % | transistor run |
| largest phase error, last 5 of 20 cycles | 13.6 ps (11.1) | 8.4 ps (6.7) | 17.8 ps (14.2) | | transistor run |
| count error, last 10 cycles | 0 | 0 | 0 | 0 | transistor run |
| output frequency, last 10 cycles | 5.0026 GHz | 5.0024 GHz | 5.0026 GHz | 4.99 to 5.01 GHz | transistor run |
| supply power, analog measured and logic estimated | 2.59 mW (2.30 and 0.29) | 1.82 mW (1.53 and 0.29) | 3.66 mW (3.37 and 0.29) | at most 14 mW at tt | transistor run |
| largest error, last 5 of 100 cycles, started one trim code low | 4.34 ps (trim 2) | 1.68 ps (trim 4) | 5.40 ps (trim 1) | at most 10 ps | settling run |
| agreement of the model with the transistor run | 15.1 % (6.33) | 2.49 % (1.42) | 17.1 % (8.15) | at most 20 % | model against transistor run |
| transistor's per-cycle correction over the model's, cycles 2 to 8 | 1.10 (1.04) | 1.01 (1.02) | 1.09 (1.04) | | model against transistor run |
| wall time: characterisation, band search, preset search, transistor run, settling run | 51, 103, 162, 701, 332 s | 48, 105, 231, 540, 331 s | 74, 109, 226, 863, 302 s | | run of 5e4f31d |
| wall time of the whole bench | 1019 s | 929 s | 1274 s | | run of 5e4f31d |

The logic estimate is es_ctrl synthesised to the kit's cells at 250 MHz, with the activity of a locked netlist
run at N = 20 and an idle APB. The wall times were taken on 8 cores loaded by the sign-off's own parallel
benches.

The model agrees with the transistor run within 15.1 % at tt, 2.49 % at ss and 17.1 % at ff, against 6.33, 1.42
and 8.15 % before the triode. The transistor runs end 13.6 and 17.8 ps from zero at tt and ff, at trim codes 3 and
2, where the pump's zero-charge offset is larger than at code 4; the model, which has no such offset, ends at 7.5
and 10.8 ps. Over cycles 2 to 8 the transistor loop corrects 1 to 10 % more phase each cycle than the model, against 12
to 15 % before the pump's dynamic gain was measured and the tuning stage split (DR-17). The margin that the
agreement row keeps, 2.9 points at ff, is the thinnest of the closed loop's.

![Phase error after a phase step at tt](plots/lock_tt.png)

![Oscillator tuning at tt](plots/tuning_tt.png)

![Oscillator tuning at the six corner and temperature points](plots/tuning_corners.png)

The plots are made by `docs/plots/make_plots.sh` from the own files of the clean-clone run of commit 5e4f31d:
the lock plot from the loop bench at tt, the tuning plots from the vco bench at tt, 125 °C and at all six points,
with each point's lock window from its own precharge (schematic). The vco bench measures each band at vctrl = 0,
V_lo, V_hi and vdd, each after 1 ns of settling, at a 4 ps time step; a level whose swing falls by more than 5 %
between the two halves of its window reads as stopped.

## Doubled wire loads

Nothing analog is drawn, so every net's wire capacitance is an estimate: 0.15 fF on each local net and the named
wires of es_pll, each times the parameter wire, which circuits/wires_x1.sp sets to 1. `make wires2` reruns every row
and fault with wire = 2 (circuits/wires_x2.sp) after the single run, and docs/margins.md, generated by
`make margins`, gives every row at every corner with its margin at one and two times the wire load. On commit
5e4f31d (schematic; the single run is its clean-clone .ci/run, the doubled run `make wires2` in the same clone on
this machine, 8 cores) both runs ended in SIGNOFF PASS: every binding row met at both loads and the four faults
caught at both, with 14 binding rows losing margin at their worst point. The doubled run is not part of CI, where
it overran CI's 120 minutes (open item wires2). The rows that moved most:

| figure | 1x | 2x | limit | what moved |
|---|---|---|---|---|
| shortest output phase through gate enable and disable at 5.5 GHz | 82.7 ps (ss) | 72.3 ps (ss); 76.4 (tt), 78.5 (ff) | at least 70 ps | buffer bench |
| settling run, last 5 of 100 cycles | 1.68 ps (ss) | 8.10 ps (ss); 0.97 (tt), 2.49 (ff) | at most 10 ps | loop bench. The pump bench of the same runs at ss moves the mean static phase error of its 16 mismatch seeds at trim from 0.39 to 2.75 ps, so the doubled wires shift the pump's zero-charge point there too |
| reference spur | −88.5 dBc (ff) | −83.5 dBc (ff) | at most −32 dBc | pump bench |
| highest frequency in the window | 5.649 GHz (ss, 125 °C) | 5.616 GHz | at least 5.5 GHz | vco bench: about 0.6 % slower everywhere |
| half-cycle tap, latest rise | 0.627 (ss, 125 °C) | 0.635 | at most 0.7 of the cycle | vco bench |
| model agreement | 17.1 % (ff) | 11.5 % (ff); 10.3 (tt) | at most 20 % | loop bench: the transistor run ends nearer zero |

The settling run at ss and the gate's shortest phase at ss keep 1.9 ps and 2.3 ps of margin at twice the
estimated wires, so a layout should keep the wires of the loop's front end (PFD, pump, filter and bias, which the
settling run simulates) and of the output gate and buffer near their estimates. Which nets move the settling run
and the pump's zero-charge point was not analysed. In the run of b947b9d, before the triode in the tuning leg, the
same two rows kept 0.71 and 2.2 ps.
