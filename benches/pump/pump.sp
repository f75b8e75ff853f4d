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
  foreach vc 0.15 0.25 0.35 0.45 0.55
    alter vvc dc = $vc
    alter vup dc = $vh
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $vh
    op
    let iu = i(vvc)
    set iuv = "$&iu"
    alter vup dc = 0
    alter vupb dc = $vh
    alter vdn dc = $vh
    alter vdnb dc = 0
    op
    echo "point $k $vc $iuv $&i(vvc)"
  end
end
end
end
alter vdn dc = 0
alter vdnb dc = $vh
alter vt0 dc = $vh
alter vt1 dc = $vh
alter vt2 dc = 0
foreach vc 0.15 0.35 0.55
  alter vvc dc = $vc
  op
  echo "idle $vc $&i(vvc)"
end
let ivdd = -i(vdd)
echo "supply $&ivdd"
alter ven dc = 0
foreach vc 0.15 0.25 0.35 0.45 0.55
  alter vvc dc = $vc
  op
  echo "leak $vc $&i(vvc)"
end
echo "pump_done"
.endc
.end
