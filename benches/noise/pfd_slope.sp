* PFD edge slopes at zero phase error
.include header.sp
.include netlist.sp
.include kit.sp
.include point.sp
* Floating stack nodes of the off gates and the kit buffers' inputs need the tolerances and the path to ground
* of the model bench's PFD deck.
.option method=trap abstol=1e-10 chgtol=1e-15 rshunt=1e8

vdd   vdd   0 {vdd}
* ref and fb from one source with 20 ps edges, each through its own kit buffer, 200 ps after the reset's release
vclk  clk   0 pulse(0 {vdd} 300p 20p 20p 1n 4n)
xbref 0 vdd clk ref BUFx2_ASAP7_75t_L
xbfb  0 vdd clk fb  BUFx2_ASAP7_75t_L
vrsti rsti  0 pwl(0 {vdd} 100p {vdd} 120p 0)
xbrst 0 vdd rsti rst BUFx2_ASAP7_75t_L
vhi   hi    0 {vdd}
xbe   0 vdd hi en  BUFx2_ASAP7_75t_L
xbt0  0 vdd t0i t0 BUFx2_ASAP7_75t_L
xbt1  0 vdd t1i t1 BUFx2_ASAP7_75t_L
xbt2  0 vdd t2i t2 BUFx2_ASAP7_75t_L
vt0   t0i   0 {vdd*t0}
vt1   t1i   0 {vdd*t1}
vt2   t2i   0 {vdd*t2}

* phase detector, the pump as its load, as in es_pll
xpfd  ref fb rst lead leadb lag lagb vdd 0 es_pfd
xcp   lag lagb lead leadb t0 t1 t2 en icp vctrl vdd 0 es_cp
xbias vdd icp ipre vdd 0 es_bias
nipre ipre ipre 0 0 nmos_lvt nfin=8 l=40n
vvc   vctrl 0 {vctrl_lock}

* long nets
cref  ref   0 {5f*wire}
cfb   fb    0 {3f*wire}
crst  rst   0 {2f*wire}
cwl   lead  0 {0.15f*wire}
cwg   lag   0 {0.15f*wire}

.control
set wr_singlescale
set wr_vecnames
tran 1p 500p 0 1p
wrdata pfd_slope.txt v(ref) v(xpfd.ya) v(lead)
echo "pfd_slope_done"
.endc
.end
