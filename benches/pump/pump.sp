* pump: Icp up and down by trim code over the compliance range, idle and disabled leakage
* vctrl is held by a source here, so its current is the pump's; every control reaches the pump through a
* kit buffer. Prints 'point CODE VCTRL IUP IDN', 'idle VCTRL I' (en = 1, no pulse) and 'leak VCTRL I'
* (en = 0), each current flowing out of the pump into vctrl.
.include header.sp
.include netlist.sp
.include kit.sp

vdd   vdd   0 {vdd}
ven   eni   0 {vdd}
vup   upi   0 0
vupb  upbi  0 {vdd}
vdn   dni   0 0
vdnb  dnbi  0 {vdd}
vt0   t0i   0 0
vt1   t1i   0 0
vt2   t2i   0 0
xbe   0 vdd eni  en  BUFx2_ASAP7_75t_L
xbu   0 vdd upi  up  BUFx2_ASAP7_75t_L
xbub  0 vdd upbi upb BUFx2_ASAP7_75t_L
xbd   0 vdd dni  dn  BUFx2_ASAP7_75t_L
xbdb  0 vdd dnbi dnb BUFx2_ASAP7_75t_L
xbt0  0 vdd t0i  t0  BUFx2_ASAP7_75t_L
xbt1  0 vdd t1i  t1  BUFx2_ASAP7_75t_L
xbt2  0 vdd t2i  t2  BUFx2_ASAP7_75t_L

* The kit buffers' input nodes and the pump's self-cascoded amplifiers have no operating point at ff, -40 C
* unless every node has a path to ground. 1 GOhm gives one, as in the loop bench's operating point; its
* currents make the leakage figures overstate the pump's own leakage by up to a few nA and move Icp by less
* than 0.01 %.
.option rshunt=1e9

* bias, its ipre into the filter's 8-fin terminating diode as in es_lf
xbias en icp ipre vdd 0 es_bias
nipre ipre ipre 0 0 nmos_lvt nfin=8 l=40n
xcp   up upb dn dnb t0 t1 t2 en icp vctrl vdd 0 es_cp
vvc   vctrl 0 0.35

.control
* Sweep vctrl with dc, each point starting from the one before: 88 separate operating points took 31 s of CPU at tt
* against 7.5 s, for the same currents within 1e-5 and leakage within 4e-4
op
let vhv = v(vdd)
set vh = "$&vhv"
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  let x0 = $b0 * $vh
  let x1 = $b1 * $vh
  let x2 = $b2 * $vh
  let kv = $b0 + 2 * $b1 + 4 * $b2
  set k = "$&kv"
  alter vt0 dc = $&x0
  alter vt1 dc = $&x1
  alter vt2 dc = $&x2

  * up on
  alter vup dc = $vh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vh
  dc vvc 0.15 0.55 0.1
  let iu = vvc#branch
  let a = iu[0]
  set u0 = "$&a"
  let a = iu[1]
  set u1 = "$&a"
  let a = iu[2]
  set u2 = "$&a"
  let a = iu[3]
  set u3 = "$&a"
  let a = iu[4]
  set u4 = "$&a"

  * down on
  alter vup dc = 0
  alter vupb dc = $vh
  alter vdn dc = $vh
  alter vdnb dc = 0
  dc vvc 0.15 0.55 0.1
  let id = vvc#branch
  let a = id[0]
  echo "point $k 0.15 $u0 $&a"
  let a = id[1]
  echo "point $k 0.25 $u1 $&a"
  let a = id[2]
  echo "point $k 0.35 $u2 $&a"
  let a = id[3]
  echo "point $k 0.45 $u3 $&a"
  let a = id[4]
  echo "point $k 0.55 $u4 $&a"
end
end
end

* idle: enabled, no pulse, code 3
alter vdn dc = 0
alter vdnb dc = $vh
alter vt0 dc = $vh
alter vt1 dc = $vh
alter vt2 dc = 0
dc vvc 0.15 0.55 0.2
let ii = vvc#branch
let is = -vdd#branch
let a = ii[0]
echo "idle 0.15 $&a"
let a = ii[1]
echo "idle 0.35 $&a"
let a = ii[2]
echo "idle 0.55 $&a"
let a = is[2]
echo "supply $&a"

* disabled
alter ven dc = 0
dc vvc 0.15 0.55 0.1
let il = vvc#branch
let a = il[0]
echo "leak 0.15 $&a"
let a = il[1]
echo "leak 0.25 $&a"
let a = il[2]
echo "leak 0.35 $&a"
let a = il[3]
echo "leak 0.45 $&a"
let a = il[4]
echo "leak 0.55 $&a"
echo "pump_done"
.endc
.end
