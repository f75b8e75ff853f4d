* es_lf precharge settling from V_lo to V_hi into C1 + C2
.include header.sp
.include netlist.sp
.include kit.sp
* Floating stack nodes of the off gates make the default tolerances stall the step control. With trap the step
* collapses at the s1 edge at ff, -40 C (in the pre buffer's input); gear with 10 ps steps runs at every corner.
.option method=gear abstol=1e-10 chgtol=1e-15 rshunt=1e9

vdd   vdd   0 {vdd}
vpre  prei  0 {vdd}
vs0   s0i   0 0
* s1 rises at 2 ns (s = 00 to 10), the largest step that the sequencer makes
vs1   s1i   0 pwl(0 0 2n 0 2.1n {vdd})
ven   eni   0 {vdd}
xbp   0 vdd prei pre BUFx2_ASAP7_75t_L
xb0   0 vdd s0i  s0  BUFx2_ASAP7_75t_L
xb1   0 vdd s1i  s1  BUFx2_ASAP7_75t_L
xbe   0 vdd eni  en  BUFx2_ASAP7_75t_L

* bias and filter
xbias en icp ipre vdd 0 es_bias
xlf   vctrl pre s0 s1 ipre vdd 0 es_lf

* pump as the load on vctrl, disabled
vlo   lo 0 0
vhi   hi 0 {vdd}
vpen  peni 0 0
xbu   0 vdd lo   up   BUFx2_ASAP7_75t_L
xbub  0 vdd hi   upb  BUFx2_ASAP7_75t_L
xbd   0 vdd lo   dn   BUFx2_ASAP7_75t_L
xbdb  0 vdd hi   dnb  BUFx2_ASAP7_75t_L
xbt0  0 vdd lo   t0   BUFx2_ASAP7_75t_L
xbt1  0 vdd lo   t1   BUFx2_ASAP7_75t_L
xbt2  0 vdd hi   t2   BUFx2_ASAP7_75t_L
xbpe  0 vdd peni pen  BUFx2_ASAP7_75t_L
xcp   up upb dn dnb t0 t1 t2 pen icp vctrl vdd 0 es_cp

* long nets
cvc   vctrl 0 {5f*wire}
cpre  pre   0 {2f*wire}
cs0   s0    0 {2f*wire}
cs1   s1    0 {2f*wire}

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 200n 0 10p
wrdata precharge_wave.txt v(vctrl) v(xlf.c1n)
echo "precharge_done"
.endc
.end
