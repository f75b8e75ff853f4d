* es_lf precharge levels and filter impedance
.include header.sp
.include netlist.sp
.include kit.sp
* 1 GOhm on every node lets the kit buffers converge at ff, -40 C; it moves no level by a microvolt.
.option rshunt=1e9

* supplies
vdd   vdd   0 {vdd}

* control bits through kit buffers
vpre  prei  0 {vdd}
vs0   s0i   0 0
vs1   s1i   0 0
ven   eni   0 {vdd}
xbp   0 vdd prei pre BUFx2_ASAP7_75t_L
xb0   0 vdd s0i  s0  BUFx2_ASAP7_75t_L
xb1   0 vdd s1i  s1  BUFx2_ASAP7_75t_L
xbe   0 vdd eni  en  BUFx2_ASAP7_75t_L

* bias and filter
xbias en icp ipre vdd 0 es_bias
xlf   vctrl pre s0 s1 ipre vdd 0 es_lf
* icp into the pump's input diode stands in as a 12-fin NMOS diode, as in es_cp
nicp  icp icp 0 0 nmos_lvt nfin=12 l=40n

* test current for the .ac, and a 1 GOhm hold for its operating point
iac   0 vctrl dc 0 ac 1
rhold vctrl vhold 1g
vhold vhold 0 {vdd/2}

* long nets
cpre  pre   0 {2f*wire}
cs0   s0    0 {2f*wire}
cs1   s1    0 {2f*wire}

.control
* V_lo, V_mid and V_hi: pre = 1 at s = 00, 01 and 10
op
let vhv = v(vdd)
set vh = "$&vhv"
echo "level 0 $&v(vctrl) $&v(xlf.c1n)"
alter vs0 dc = $vh
op
echo "level 1 $&v(vctrl) $&v(xlf.c1n)"
alter vs0 dc = 0
alter vs1 dc = $vh
op
echo "level 2 $&v(vctrl) $&v(xlf.c1n)"
alter vs1 dc = 0
* impedance at vctrl with pre = 0, from a quarter of the loop's zero up
alter vpre dc = 0
ac dec 4 3e5 1e10
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
set wr_singlescale
set wr_vecnames
wrdata levels_ac.txt zr zi
echo "levels_done"
.endc
.end
