* PFD output inverter held at its switching threshold, the pump's inputs as its load
.include header.sp
.include netlist.sp
.include kit.sp
.include point.sp
.option rshunt=1e9

vdd   vdd   0 {vdd}
vlo   lo    0 0
vhi   hi    0 {vdd}
xbrst 0 vdd lo rst BUFx2_ASAP7_75t_L
xbfb  0 vdd lo fb  BUFx2_ASAP7_75t_L
xbref 0 vdd hi ref BUFx2_ASAP7_75t_L
xbe   0 vdd hi en  BUFx2_ASAP7_75t_L
xbt0  0 vdd t0i t0 BUFx2_ASAP7_75t_L
xbt1  0 vdd t1i t1 BUFx2_ASAP7_75t_L
xbt2  0 vdd t2i t2 BUFx2_ASAP7_75t_L
vt0   t0i   0 {vdd*t0}
vt1   t1i   0 {vdd*t1}
vt2   t2i   0 {vdd*t2}
crst  rst   0 {2f*wire}
cfb   fb    0 {3f*wire}
cref  ref   0 {5f*wire}

* firing node held, dn held low, up free into the pump as in es_pll
xpfd  ref fb rst up upb dn dnb vdd 0 es_pfd
vya   xpfd.ya 0 {vdd/2} ac 1
vdn   dn    0 1m
cwu   up    0 {0.15f*wire}
cwub  upb   0 {0.15f*wire}
xcp   dn dnb up upb t0 t1 t2 en icp vctrl vdd 0 es_cp
xbias vdd icp ipre vdd 0 es_bias
nipre ipre ipre 0 0 nmos_lvt nfin=8 l=40n
vvc   vctrl 0 {vctrl_lock}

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

* Find the hold in two sweeps
dc vya $from $to 25m
meas dc vout when v(up)=$middle
let low = vout - 25m
let high = vout + 25m
dc vya $&low $&high 1m
meas dc vout when v(up)=$middle
set vout = "$&vout"

* output inverter: up at half supply
alter vya dc = $vout
op
let held = v(up)
echo "threshold up $&held"
noise v(up) vya dec 5 1e6 1e12
setplot previous
wrdata pfd_output_noise.txt onoise_spectrum
echo "pfd_output_hold_done"
.endc
.end
