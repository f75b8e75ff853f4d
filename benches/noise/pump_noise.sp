* Pump output current noise in the reset overlap, UP and DN both on
.include header.sp
.include netlist.sp
.include kit.sp
.include point.sp
* The kit buffers' input nodes and the pump's self-cascoded amplifiers need a path to ground at ff, -40 C, as in
* the pump bench.
.option rshunt=1e9

vdd   vdd   0 {vdd}
ven   eni   0 {vdd}
vup   upi   0 {vdd}
vupb  upbi  0 0
vdn   dni   0 {vdd}
vdnb  dnbi  0 0
vt0   t0i   0 {vdd*t0}
vt1   t1i   0 {vdd*t1}
vt2   t2i   0 {vdd*t2}
xbe   0 vdd eni  en  BUFx2_ASAP7_75t_L
xbu   0 vdd upi  up  BUFx2_ASAP7_75t_L
xbub  0 vdd upbi upb BUFx2_ASAP7_75t_L
xbd   0 vdd dni  dn  BUFx2_ASAP7_75t_L
xbdb  0 vdd dnbi dnb BUFx2_ASAP7_75t_L
xbt0  0 vdd t0i  t0  BUFx2_ASAP7_75t_L
xbt1  0 vdd t1i  t1  BUFx2_ASAP7_75t_L
xbt2  0 vdd t2i  t2  BUFx2_ASAP7_75t_L

* bias as in es_pll, its ipre into the filter's 8-fin terminating diode as in es_lf
xbias vdd icp ipre vdd 0 es_bias
nipre ipre ipre 0 0 nmos_lvt nfin=8 l=40n
xcp   up upb dn dnb t0 t1 t2 en icp vctrl vdd 0 es_cp

* vctrl held at the lock point; the pump's current read through 1 ohm of transresistance
vsense vctrl vheld 0
vvc    vheld 0 {vctrl_lock} ac 1
hsense isense 0 vsense 1

.control
set wr_singlescale
set wr_vecnames
op
let held = v(vctrl)
echo "held vctrl $&held"
noise v(isense) vvc dec 5 1e3 1e9 1
setplot noise1
wrdata pump_noise.txt all
echo "pump_noise_done"
.endc
.end
