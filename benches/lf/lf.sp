* lf: precharge levels, settling at the count window and drift after release
* Sequence as the sequencer runs it: V_mid from the level where the idle filter rests, then V_lo,
* then V_hi; each precharge lasts 300 ns and the count window opens 128 ns after pre rises.
* Gear with trtol = 1 runs at a 100 ps step limit with the points after each control edge; trap stalls at the
* enable edge above 10 ps, and gear with the default trtol at the second precharge's edge. At every corner the
* levels and settling errors agreed with gear at 20 ps without the points to 0.1 uV, and the release drift to
* 3 uV, in 28 to 30 s of CPU against 136 to 144 s.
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

* control bits through kit buffers, 20 ps source edges into the buffer; each edge is followed by a point every
* 10 ps for 0.3 ns, so that the steps stay short while the buffers and switches move
vpre  prei 0 pwl(0 0
+ 10n 0 10.02n {vdd} 10.03n {vdd} 10.04n {vdd} 10.05n {vdd} 10.06n {vdd} 10.07n {vdd} 10.08n {vdd}
+ 10.09n {vdd} 10.10n {vdd} 10.11n {vdd} 10.12n {vdd} 10.13n {vdd} 10.14n {vdd} 10.15n {vdd} 10.16n {vdd}
+ 10.17n {vdd} 10.18n {vdd} 10.19n {vdd} 10.20n {vdd} 10.21n {vdd} 10.22n {vdd} 10.23n {vdd} 10.24n {vdd}
+ 10.25n {vdd} 10.26n {vdd} 10.27n {vdd} 10.28n {vdd} 10.29n {vdd} 10.30n {vdd} 10.31n {vdd} 10.32n {vdd}
+ 310n {vdd} 310.02n 0 310.03n 0 310.04n 0 310.05n 0 310.06n 0 310.07n 0 310.08n 0
+ 310.09n 0 310.10n 0 310.11n 0 310.12n 0 310.13n 0 310.14n 0 310.15n 0 310.16n 0
+ 310.17n 0 310.18n 0 310.19n 0 310.20n 0 310.21n 0 310.22n 0 310.23n 0 310.24n 0
+ 310.25n 0 310.26n 0 310.27n 0 310.28n 0 310.29n 0 310.30n 0 310.31n 0 310.32n 0
+ 350n 0 350.02n {vdd} 350.03n {vdd} 350.04n {vdd} 350.05n {vdd} 350.06n {vdd} 350.07n {vdd} 350.08n {vdd}
+ 350.09n {vdd} 350.10n {vdd} 350.11n {vdd} 350.12n {vdd} 350.13n {vdd} 350.14n {vdd} 350.15n {vdd} 350.16n {vdd}
+ 350.17n {vdd} 350.18n {vdd} 350.19n {vdd} 350.20n {vdd} 350.21n {vdd} 350.22n {vdd} 350.23n {vdd} 350.24n {vdd}
+ 350.25n {vdd} 350.26n {vdd} 350.27n {vdd} 350.28n {vdd} 350.29n {vdd} 350.30n {vdd} 350.31n {vdd} 350.32n {vdd}
+ 650n {vdd} 650.02n 0 650.03n 0 650.04n 0 650.05n 0 650.06n 0 650.07n 0 650.08n 0
+ 650.09n 0 650.10n 0 650.11n 0 650.12n 0 650.13n 0 650.14n 0 650.15n 0 650.16n 0
+ 650.17n 0 650.18n 0 650.19n 0 650.20n 0 650.21n 0 650.22n 0 650.23n 0 650.24n 0
+ 650.25n 0 650.26n 0 650.27n 0 650.28n 0 650.29n 0 650.30n 0 650.31n 0 650.32n 0
+ 690n 0 690.02n {vdd} 690.03n {vdd} 690.04n {vdd} 690.05n {vdd} 690.06n {vdd} 690.07n {vdd} 690.08n {vdd}
+ 690.09n {vdd} 690.10n {vdd} 690.11n {vdd} 690.12n {vdd} 690.13n {vdd} 690.14n {vdd} 690.15n {vdd} 690.16n {vdd}
+ 690.17n {vdd} 690.18n {vdd} 690.19n {vdd} 690.20n {vdd} 690.21n {vdd} 690.22n {vdd} 690.23n {vdd} 690.24n {vdd}
+ 690.25n {vdd} 690.26n {vdd} 690.27n {vdd} 690.28n {vdd} 690.29n {vdd} 690.30n {vdd} 690.31n {vdd} 690.32n {vdd}
+ 990n {vdd} 990.02n 0 990.03n 0 990.04n 0 990.05n 0 990.06n 0 990.07n 0 990.08n 0
+ 990.09n 0 990.10n 0 990.11n 0 990.12n 0 990.13n 0 990.14n 0 990.15n 0 990.16n 0
+ 990.17n 0 990.18n 0 990.19n 0 990.20n 0 990.21n 0 990.22n 0 990.23n 0 990.24n 0
+ 990.25n 0 990.26n 0 990.27n 0 990.28n 0 990.29n 0 990.30n 0 990.31n 0 990.32n 0)
vs0   s0i 0 pwl(0 {vdd}
+ 330n {vdd} 330.02n 0 330.03n 0 330.04n 0 330.05n 0 330.06n 0 330.07n 0 330.08n 0
+ 330.09n 0 330.10n 0 330.11n 0 330.12n 0 330.13n 0 330.14n 0 330.15n 0 330.16n 0
+ 330.17n 0 330.18n 0 330.19n 0 330.20n 0 330.21n 0 330.22n 0 330.23n 0 330.24n 0
+ 330.25n 0 330.26n 0 330.27n 0 330.28n 0 330.29n 0 330.30n 0 330.31n 0 330.32n 0)
vs1   s1i 0 pwl(0 0
+ 670n 0 670.02n {vdd} 670.03n {vdd} 670.04n {vdd} 670.05n {vdd} 670.06n {vdd} 670.07n {vdd} 670.08n {vdd}
+ 670.09n {vdd} 670.10n {vdd} 670.11n {vdd} 670.12n {vdd} 670.13n {vdd} 670.14n {vdd} 670.15n {vdd} 670.16n {vdd}
+ 670.17n {vdd} 670.18n {vdd} 670.19n {vdd} 670.20n {vdd} 670.21n {vdd} 670.22n {vdd} 670.23n {vdd} 670.24n {vdd}
+ 670.25n {vdd} 670.26n {vdd} 670.27n {vdd} 670.28n {vdd} 670.29n {vdd} 670.30n {vdd} 670.31n {vdd} 670.32n {vdd})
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

.tran 0.1n 1200n 0 100p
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
