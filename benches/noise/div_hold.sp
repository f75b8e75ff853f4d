* Divider output stage held at its switching thresholds
.include header.sp
.include netlist.sp
.include kit.sp
.include point.sp
* The precharged nodes that the clock leaves floating give the operating point no start at ss, 125 C: 10 MOhm on
* every node, 35 nA at the held nodes against the stages' tens of microamperes.
.option rshunt=1e7

vdd   vdd   0 {vdd}
vlo   lo    0 0
vhi   hi    0 {vdd}

* clock high through two kit inverters, 3 fF of tap wire, as after the edge that makes fdiv rise
xck1  0 vdd hi ckb INVx2_ASAP7_75t_L
xck2  0 vdd ckb ck INVx2_ASAP7_75t_L
cck   ck    0 {3f*wire}

* swallow bits low through kit buffers
xbp0  0 vdd lo p0 BUFx2_ASAP7_75t_L
xbp1  0 vdd lo p1 BUFx2_ASAP7_75t_L
xbm2  0 vdd lo m2 BUFx2_ASAP7_75t_L

* the PFD's fb input and 3 fF of fdiv wire as each divider's load, the PFD held in reset
xbrst 0 vdd hi rst BUFx2_ASAP7_75t_L
xbref 0 vdd lo ref BUFx2_ASAP7_75t_L

* Each output stage is the first cell's, with the second cell as its load and its modulus input as in es_mmd.
* flop B's output stage: its precharged node yb held, mb free
xfa   ck m1a p0 c1a fdiva vdd 0 es_div23_tspc
xsa   c1a m2 p1 c2a m1a vdd 0 es_div23
vyb   xfa.yb 0 {vdd} ac 1
xpfda ref fdiva rst upa upba dna dnba vdd 0 es_pfd
cfda  fdiva 0 {3f*wire}
cwma  m1a   0 {0.15f*wire}
cwca  c1a   0 {0.15f*wire}

* fdiv driver: mb held, fdiv free
xfb   ck m1b p0 c1b fdivb vdd 0 es_div23_tspc
xsb   c1b m2 p1 c2b m1b vdd 0 es_div23
vmb   xfb.mb 0 {vdd/2} ac 1
xpfdb ref fdivb rst upb upbb dnb dnbb vdd 0 es_pfd
cfdb  fdivb 0 {3f*wire}
cwmb  m1b   0 {0.15f*wire}
cwcb  c1b   0 {0.15f*wire}

.control
set wr_singlescale
set wr_vecnames
let top = @vdd[dc]
let middle = top / 2
let from = top / 4
let to = 3 * top / 4
set middle = "$&middle"
set from = "$&from"
set to = "$&to"

* Find the holds in two sweeps each
dc vyb $from $to 20m
meas dc vlatch when v(xfa.mb)=$middle
let low = vlatch - 20m
let high = vlatch + 20m
dc vyb $&low $&high 0.5m
meas dc vlatch when v(xfa.mb)=$middle
set vlatch = "$&vlatch"
dc vmb $from $to 20m
meas dc vdrive when v(fdivb)=$middle
let low = vdrive - 20m
let high = vdrive + 20m
dc vmb $&low $&high 0.5m
meas dc vdrive when v(fdivb)=$middle
set vdrive = "$&vdrive"

* flop B's output stage: mb at half supply
alter vyb dc = $vlatch
alter vmb dc = $vdrive
op
let held = v(xfa.mb)
echo "threshold mb $&held"
let held = v(fdivb)
echo "threshold fdiv $&held"
noise v(xfa.mb) vyb dec 5 1e6 1e12
setplot previous
wrdata div_latch_noise.txt onoise_spectrum

* fdiv driver: fdiv at half supply
noise v(fdivb) vmb dec 5 1e6 1e12
setplot previous
wrdata div_driver_noise.txt onoise_spectrum
echo "div_hold_done"
.endc
.end
