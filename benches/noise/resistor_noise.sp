* Filter resistor noise at the C1 node, vctrl held at the lock point
.include header.sp
.include netlist.sp
.include kit.sp
.include point.sp
.option rshunt=1e9

vdd   vdd   0 {vdd}
vpre  prei  0 0
vs    si    0 0
xbpre 0 vdd prei pre BUFx2_ASAP7_75t_L
xbs0  0 vdd si   s0  BUFx2_ASAP7_75t_L
xbs1  0 vdd si   s1  BUFx2_ASAP7_75t_L

* bias as in es_pll, its icp into the pump's 12-fin terminating diode as in es_cp
xbias vdd icp ipre vdd 0 es_bias
nicp  icp icp 0 0 nmos_lvt nfin=12 l=40n
xlf   vctrl pre s0 s1 ipre vdd 0 es_lf
vvc   vctrl 0 {vctrl_lock} ac 1

* Read the resistor's own share well below the R C1 corner (about 1 MHz), where the C1 node carries its whole
* noise voltage.
.control
set wr_singlescale
set wr_vecnames
op
let held = v(vctrl)
echo "held vctrl $&held"
noise v(xlf.c1n) vvc dec 5 1e3 1e4 1
setplot noise1
wrdata resistor_noise.txt all
echo "resistor_noise_done"
.endc
.end
