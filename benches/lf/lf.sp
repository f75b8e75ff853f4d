* lf: precharge levels, settling at the count window and drift after release
* Sequence as the sequencer runs it: V_mid from the level where the idle filter rests, then V_lo,
* then V_hi; each precharge lasts 300 ns and the count window opens 128 ns after pre rises.
* Gear with trtol = 1 runs at a 20 ps step limit; trap stalls at the enable edge above 10 ps, and gear with the
* default trtol at the second precharge's edge. At tt the figures agreed with trap at 10 ps to 1 uV in 136 s of
* CPU against 243 s.
.include header.sp
.include netlist.sp
.include kit.sp
* Floating stack nodes of the off gates make the default tolerances stall the step control.
* The pump's self-cascoded amplifiers leave the operating point without a solution unless every node has a
* path to ground: 1 GOhm gives one, as in the loop bench, and adds well under 0.1 uW to the off draw.
.option method=gear trtol=1 abstol=1e-10 chgtol=1e-15 rshunt=1e9

* supplies, the filter's own supply separate for its draw
vdd   vdd   0 {vdd}
vddlf vddlf 0 {vdd}

* control bits through kit buffers, 20 ps source edges into the buffer
vpre  prei  0 pwl(0 0 10n 0 10.02n {vdd} 310n {vdd} 310.02n 0 350n 0 350.02n {vdd} 650n {vdd} 650.02n 0
+ 690n 0 690.02n {vdd} 990n {vdd} 990.02n 0)
vs0   s0i   0 pwl(0 {vdd} 330n {vdd} 330.02n 0)
vs1   s1i   0 pwl(0 0 670n 0 670.02n {vdd})
xbp   0 vdd prei pre BUFx2_ASAP7_75t_L
xb0   0 vdd s0i  s0  BUFx2_ASAP7_75t_L
xb1   0 vdd s1i  s1  BUFx2_ASAP7_75t_L

* bias and filter
ven   eni   0 {vdd}
xbe   0 vdd eni en BUFx2_ASAP7_75t_L
xbias en icp ipre vdd 0 es_bias
xlf   vctrl pre s0 s1 ipre vddlf 0 es_lf

* pump as the load on vctrl, disabled, mid trim code
vlo   lo 0 0
vhi   hi 0 {vdd}
xbu   0 vdd lo  up   BUFx2_ASAP7_75t_L
xbub  0 vdd hi  upb  BUFx2_ASAP7_75t_L
xbd   0 vdd lo  dn   BUFx2_ASAP7_75t_L
xbdb  0 vdd hi  dnb  BUFx2_ASAP7_75t_L
xbt0  0 vdd hi  t0   BUFx2_ASAP7_75t_L
xbt1  0 vdd hi  t1   BUFx2_ASAP7_75t_L
xbt2  0 vdd lo  t2   BUFx2_ASAP7_75t_L
vpen  peni  0 0
xbpe  0 vdd peni pen BUFx2_ASAP7_75t_L
xcp   up upb dn dnb t0 t1 t2 pen icp vctrl vdd 0 es_cp

* long nets
cvc   vctrl 0 {5f*wire}
cpre  pre   0 {2f*wire}
cs0   s0    0 {2f*wire}
cs1   s1    0 {2f*wire}

.tran 0.1n 1200n 0 20p
.meas tran mid_fin   find v(vctrl) at=305n
.meas tran mid_win   find v(vctrl) at=138n
.meas tran mid_c1win find v(xlf.c1n) at=138n
.meas tran mid_c1fin find v(xlf.c1n) at=305n
.meas tran lo_fin    find v(vctrl) at=645n
.meas tran lo_win    find v(vctrl) at=478n
.meas tran lo_c1win  find v(xlf.c1n) at=478n
.meas tran lo_c1fin  find v(xlf.c1n) at=645n
.meas tran hi_fin    find v(vctrl) at=985n
.meas tran hi_win    find v(vctrl) at=818n
.meas tran hi_c1win  find v(xlf.c1n) at=818n
.meas tran hi_c1fin  find v(xlf.c1n) at=985n
.meas tran rel_a     find v(vctrl) at=1000n
.meas tran rel_b     find v(vctrl) at=1195n
.meas tran off_i     avg i(vddlf) from=1050n to=1195n
.meas tran on_i      avg i(vddlf) from=200n to=300n
.meas tran t_end     find time at=1199n
.end
