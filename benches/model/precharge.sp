* es_lf precharge settling from V_lo to V_hi into C1 + C2
.include header.sp
.include netlist.sp
.include kit.sp
* Floating stack nodes of the off gates make the default tolerances stall the step control. With trap the step
* collapses at the s1 edge at ff, -40 C (in the pre buffer's input); gear runs at every corner.
.option method=gear abstol=1e-10 chgtol=1e-15 rshunt=1e9

vdd   vdd   0 {vdd}
vpre  prei  0 {vdd}
vs0   s0i   0 0
* s1 rises at 2 ns (s = 00 to 10), the largest step that the sequencer makes. The edge is written with a point
* every 5 ps to 2.3 ns, so that the steps stay short while the buffers switch: with a 25 ps limit and no more
* points the run stopped at 2.06 ns at tt and ff, and with them a 100 ps limit gives pre_tau_s within 3e-5 of the
* 10 ps limit at every corner, in 6 to 8 s of CPU against 45 s
vs1   s1i   0 pwl(0 0
+ 2.000n 0  2.005n {0.05*vdd}  2.010n {0.10*vdd}  2.015n {0.15*vdd}  2.020n {0.20*vdd}  2.025n {0.25*vdd}
+ 2.030n {0.30*vdd}  2.035n {0.35*vdd}  2.040n {0.40*vdd}  2.045n {0.45*vdd}  2.050n {0.50*vdd}  2.055n {0.55*vdd}
+ 2.060n {0.60*vdd}  2.065n {0.65*vdd}  2.070n {0.70*vdd}  2.075n {0.75*vdd}  2.080n {0.80*vdd}  2.085n {0.85*vdd}
+ 2.090n {0.90*vdd}  2.095n {0.95*vdd}  2.100n {vdd}  2.105n {vdd}  2.110n {vdd}  2.115n {vdd}
+ 2.120n {vdd}  2.125n {vdd}  2.130n {vdd}  2.135n {vdd}  2.140n {vdd}  2.145n {vdd}
+ 2.150n {vdd}  2.155n {vdd}  2.160n {vdd}  2.165n {vdd}  2.170n {vdd}  2.175n {vdd}
+ 2.180n {vdd}  2.185n {vdd}  2.190n {vdd}  2.195n {vdd}  2.200n {vdd}  2.205n {vdd}
+ 2.210n {vdd}  2.215n {vdd}  2.220n {vdd}  2.225n {vdd}  2.230n {vdd}  2.235n {vdd}
+ 2.240n {vdd}  2.245n {vdd}  2.250n {vdd}  2.255n {vdd}  2.260n {vdd}  2.265n {vdd}
+ 2.270n {vdd}  2.275n {vdd}  2.280n {vdd}  2.285n {vdd}  2.290n {vdd}  2.295n {vdd}
+ 2.300n {vdd})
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
tran 0.1n 200n 0 100p
wrdata precharge_wave.txt v(vctrl) v(xlf.c1n)
echo "precharge_done"
.endc
.end
