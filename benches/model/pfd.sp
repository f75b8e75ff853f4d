* es_pfd reset and switching delay at zero phase error
.include header.sp
.include netlist.sp
.include kit.sp
* Floating stack nodes of the off gates make the default tolerances stall the step control. The kit buffers'
* input nodes have no operating point at ff, -40 C without a path to ground: 100 MOhm on every node, 7 nA
* at most, gives one and moves no edge.
.option method=trap abstol=1e-10 chgtol=1e-15 rshunt=1e8
* The detector starts idle, as after a reset: with ref, fb and rst low its latches have no single DC state, and
* at ff, -40 C a faulty pump's copy sent every stepping method to nan
.ic v(lead)=0 v(lag)=0

vdd   vdd   0 {vdd}
* ref and fb from one 250 MHz source with 20 ps edges, each through its own kit buffer
vclk  clk   0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
xbref 0 vdd clk ref BUFx2_ASAP7_75t_L
xbfb  0 vdd clk fb  BUFx2_ASAP7_75t_L
vrst  rsti  0 0
xbrst 0 vdd rsti rst BUFx2_ASAP7_75t_L
ven   eni   0 {vdd}
xbe   0 vdd eni en BUFx2_ASAP7_75t_L
vt    ti    0 0
xbt0  0 vdd ti t0 BUFx2_ASAP7_75t_L
xbt1  0 vdd ti t1 BUFx2_ASAP7_75t_L
vt2   t2i   0 {vdd}
xbt2  0 vdd t2i t2 BUFx2_ASAP7_75t_L

* phase detector and its pump as load
* The pump sinks on the PFD's up, as in es_pll: the ring slows as vctrl rises.
xpfd  ref fb rst lead leadb lag lagb vdd 0 es_pfd
xcp   lag lagb lead leadb t0 t1 t2 en icp vctrl vdd 0 es_cp
xbias en icp ipre vdd 0 es_bias
nipre ipre ipre 0 0 nmos_lvt nfin=8 l=40n
vvc   vctrl 0 {vdd/2}

* long nets
cref  ref   0 {5f*wire}
cfb   fb    0 {3f*wire}
crst  rst   0 {2f*wire}

.control
set wr_singlescale
set wr_vecnames
tran 1p 21n 0 4p
wrdata pfd_wave.txt v(ref) v(fb) v(lead) v(lag)
echo "pfd_done"
.endc
.end
