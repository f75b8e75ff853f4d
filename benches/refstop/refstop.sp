* refstop: reference lost while locked; C1 step before the pump is disabled, and rst holding up and dn low
* The filter starts from its precharged operating point at V_mid and stays precharged for 50 ns with the
* detector running, then the pump runs with ref and fb aligned at 250 MHz. The last ref edge is at 69 ns; en
* falls at 77 ns, one period after the first missing edge. From 90 ns rst is held high and the reference
* returns. The pump runs at the trim code that the logic chooses at this corner (codes.sp, bit_t0 to bit_t2).
.include header.sp
.include netlist.sp
.include kit.sp
.include codes.sp
* Floating stack nodes of the off gates make the default tolerances stall the step control.
* 1 GOhm on every node stays through the transient; it moves the C1 and vctrl figures by under 0.05 mV (tt, ff)
.option method=trap abstol=1e-10 chgtol=1e-15 rshunt=1e9

* The detector starts idle, as after a reset. With ref, fb and rst low its latches have no single DC state:
* the operating point fell to the metastable point of the reset loop (up = dn = 0.37 V at tt), and at ff, -40 C
* every stepping method went to nan.
.ic v(up)=0 v(dn)=0

vdd   vdd   0 {vdd}

* clocks through kit buffers, 20 ps source edges; ref has no edges from 71 to 99 ns
vref  refi  0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 5n 0 5.02n {vdd} 7n {vdd} 7.02n 0 9n 0 9.02n {vdd} 
+ 11n {vdd} 11.02n 0 13n 0 13.02n {vdd} 15n {vdd} 15.02n 0 17n 0 17.02n {vdd} 19n {vdd} 19.02n 0 21n 0 
+ 21.02n {vdd} 23n {vdd} 23.02n 0 25n 0 25.02n {vdd} 27n {vdd} 27.02n 0 29n 0 29.02n {vdd} 31n {vdd} 31.02n 0 
+ 33n 0 33.02n {vdd} 35n {vdd} 35.02n 0 37n 0 37.02n {vdd} 39n {vdd} 39.02n 0 41n 0 41.02n {vdd} 43n {vdd} 
+ 43.02n 0 45n 0 45.02n {vdd} 47n {vdd} 47.02n 0 49n 0 49.02n {vdd} 51n {vdd} 51.02n 0 53n 0 53.02n {vdd} 
+ 55n {vdd} 55.02n 0 57n 0 57.02n {vdd} 59n {vdd} 59.02n 0 61n 0 61.02n {vdd} 63n {vdd} 63.02n 0 65n 0 
+ 65.02n {vdd} 67n {vdd} 67.02n 0 69n 0 69.02n {vdd} 71n {vdd} 71.02n 0 101n 0 101.02n {vdd} 103n {vdd} 
+ 103.02n 0 105n 0 105.02n {vdd} 107n {vdd} 107.02n 0 109n 0 109.02n {vdd} 111n {vdd} 111.02n 0 113n 0 
+ 113.02n {vdd} 115n {vdd} 115.02n 0 117n 0 117.02n {vdd} 119n {vdd} 119.02n 0 121n 0 121.02n {vdd} 
+ 123n {vdd} 123.02n 0 125n 0 125.02n {vdd} 127n {vdd} 127.02n 0 129n 0 129.02n {vdd} 131n {vdd} 131.02n 0)
xbr   0 vdd refi ref  BUFx2_ASAP7_75t_L
vfb   fbi   0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
xbf   0 vdd fbi  fb   BUFx2_ASAP7_75t_L

* controls through kit buffers
vrst  rsti  0 pwl(0 0 90n 0 90.02n {vdd})
ven   eni   0 pwl(0 0 52n 0 52.02n {vdd} 77n {vdd} 77.02n 0)
vpre  prei  0 pwl(0 {vdd} 50n {vdd} 50.02n 0)
vhi   hi    0 {vdd}
vlo   lo    0 0
xbrs  0 vdd rsti rst  BUFx2_ASAP7_75t_L
xben  0 vdd eni  en   BUFx2_ASAP7_75t_L
xbp   0 vdd prei pre  BUFx2_ASAP7_75t_L
xbs0  0 vdd hi   s0   BUFx2_ASAP7_75t_L
xbs1  0 vdd lo   s1   BUFx2_ASAP7_75t_L
vt0   t0i   0 {vdd*bit_t0}
vt1   t1i   0 {vdd*bit_t1}
vt2   t2i   0 {vdd*bit_t2}
xbt0  0 vdd t0i  t0   BUFx2_ASAP7_75t_L
xbt1  0 vdd t1i  t1   BUFx2_ASAP7_75t_L
xbt2  0 vdd t2i  t2   BUFx2_ASAP7_75t_L
xbbe  0 vdd hi   ben  BUFx2_ASAP7_75t_L

* loop front end: detector, pump, bias, filter
xpfd  ref fb rst up upb dn dnb vdd 0 es_pfd
xcp   up upb dn dnb t0 t1 t2 en icp vctrl vdd 0 es_cp
xbias ben icp ipre vdd 0 es_bias
xlf   vctrl pre s0 s1 ipre vdd 0 es_lf

* long nets
cref  ref   0 {5f*wire}
cfb   fb    0 {3f*wire}
cvc   vctrl 0 {5f*wire}
crst  rst   0 {2f*wire}
cen   en    0 {2f*wire}
cpre  pre   0 {2f*wire}

.tran 1p 130n 0 4p
.meas tran upw     trig v(up) val={vdd/2} rise=1 td=60n targ v(up) val={vdd/2} fall=1 td=60n
.meas tran dnw     trig v(dn) val={vdd/2} rise=1 td=60n targ v(dn) val={vdd/2} fall=1 td=60n
.meas tran c1_a    find v(xlf.c1n) at=72n
.meas tran c1_b    find v(xlf.c1n) at=78n
.meas tran vc_a    find v(vctrl) at=72n
.meas tran vc_b    find v(vctrl) at=78n
.meas tran c1_c    find v(xlf.c1n) at=89n
.meas tran vc_lock find v(vctrl) at=68n
* settled: C2's charge from the last pulse has moved into C1 (R C2 about 6 ns), and rst has held the PFD since 90 ns
.meas tran c1_d    find v(xlf.c1n) at=125n
.meas tran vc_d    find v(vctrl) at=125n
.meas tran up_rst  max v(up) from=92n to=129n
.meas tran dn_rst  max v(dn) from=92n to=129n
.meas tran t_end   find time at=129n
.end
