* PFD input stage held at its switching threshold
.include header.sp
.include netlist.sp
.include kit.sp
.include point.sp
.option rshunt=1e9

vdd   vdd   0 {vdd}
vlo   lo    0 0
xbrst 0 vdd lo rst BUFx2_ASAP7_75t_L
xbfb  0 vdd lo fb  BUFx2_ASAP7_75t_L
crst  rst   0 {2f*wire}
cfb   fb    0 {3f*wire}
cref  ref   0 {5f*wire}

* reference held, up and dn held low
* Holding up low keeps the keeper on, as before the edge, and opens the keeper's loop, which would otherwise make
* the firing node bistable with no threshold to hold. At exactly 0 V the output devices' thermal nodes leave the
* matrix singular: 1 mV.
vref  ref   0 0 ac 1
xpfd  ref fb rst up upb dn dnb vdd 0 es_pfd
vup   up    0 1m
vdn   dn    0 1m

.control
set wr_singlescale
set wr_vecnames
let top = @vdd[dc]
let middle = top / 2
set middle = "$&middle"
set top = "$&top"

* Find the hold in two sweeps
dc vref 0 $top 10m
meas dc vfire when v(xpfd.ya)=$middle
let low = vfire - 10m
let high = vfire + 10m
dc vref $&low $&high 0.2m
meas dc vfire when v(xpfd.ya)=$middle
set vfire = "$&vfire"

* firing stack: its node at half supply
alter vref dc = $vfire
op
let held = v(xpfd.ya)
echo "threshold ya $&held"
noise v(xpfd.ya) vref dec 5 1e6 1e12
setplot previous
wrdata pfd_input_noise.txt onoise_spectrum
echo "pfd_input_hold_done"
.endc
.end
