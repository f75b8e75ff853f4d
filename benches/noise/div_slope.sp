* Divider output edge slopes at 5 GHz
.include header.sp
.include netlist.sp
.include kit.sp
.include point.sp
* TSPC nodes float in one clock phase and leave no DC operating point: the run starts with uic
.option method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9

vdd   vdd   0 {vdd}
vlo   lo    0 0
vhi   hi    0 {vdd}

* clock: 5 GHz with 15 % edges through two kit inverters, 3 fF of tap wire
vck   ckg   0 pulse(0 {vdd} 0 30p 30p 70p 200p)
xck1  0 vdd ckg ckb INVx2_ASAP7_75t_L
xck2  0 vdd ckb ck INVx2_ASAP7_75t_L
cck   ck    0 {3f*wire}

* first cell with its modulus input held high through a kit buffer, so that fdiv rises once every two clock cycles;
* the second cell as its clock load, as in es_mmd
xbp0  0 vdd lo p0 BUFx2_ASAP7_75t_L
xbp1  0 vdd lo p1 BUFx2_ASAP7_75t_L
xbm1  0 vdd hi m1 BUFx2_ASAP7_75t_L
xbm2  0 vdd lo m2 BUFx2_ASAP7_75t_L
xf    ck m1 p0 c1 fdiv vdd 0 es_div23_tspc
xs    c1 m2 p1 c2 m1s vdd 0 es_div23
cwc   c1    0 {0.15f*wire}
cwm   m1s   0 {0.15f*wire}

* the PFD's fb input, held in reset, and 3 fF of fdiv wire as load
xbrst 0 vdd hi rst BUFx2_ASAP7_75t_L
xbref 0 vdd lo ref BUFx2_ASAP7_75t_L
xpfd  ref fdiv rst up upb dn dnb vdd 0 es_pfd
cfd   fdiv  0 {3f*wire}

.control
set wr_singlescale
set wr_vecnames
tran 1p 1n 0 1p uic
wrdata div_slope.txt v(ck) v(xf.mb) v(fdiv)
echo "div_slope_done"
.endc
.end
