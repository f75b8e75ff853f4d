* Euphony-Spread analog part
.subckt es_pll ref_in clk_out b0 b1 b2 b3 t0 t1 t2 pre s0 s1 en rst gate_en p0 p1 p2 p3 p4 fdiv fdivh vdd vss

* reference buffer
Xrefbuf vss vdd ref_in ref BUFx2_ASAP7_75t_L

* control bit buffers
Xbufb0 vss vdd b0 b0i BUFx2_ASAP7_75t_L
Xbufb1 vss vdd b1 b1i BUFx2_ASAP7_75t_L
Xbufb2 vss vdd b2 b2i BUFx2_ASAP7_75t_L
Xbufb3 vss vdd b3 b3i BUFx2_ASAP7_75t_L
Xbuft0 vss vdd t0 t0i BUFx2_ASAP7_75t_L
Xbuft1 vss vdd t1 t1i BUFx2_ASAP7_75t_L
Xbuft2 vss vdd t2 t2i BUFx2_ASAP7_75t_L
Xbufpre vss vdd pre prei BUFx2_ASAP7_75t_L
Xbufs0 vss vdd s0 s0i BUFx2_ASAP7_75t_L
Xbufs1 vss vdd s1 s1i BUFx2_ASAP7_75t_L
Xbufen vss vdd en eni BUFx2_ASAP7_75t_L
Xbufrst vss vdd rst rsti BUFx2_ASAP7_75t_L
Xbufgate vss vdd gate_en gatei BUFx2_ASAP7_75t_L
Xbufp0 vss vdd p0 p0i BUFx2_ASAP7_75t_L
Xbufp1 vss vdd p1 p1i BUFx2_ASAP7_75t_L
Xbufp2 vss vdd p2 p2i BUFx2_ASAP7_75t_L
Xbufp3 vss vdd p3 p3i BUFx2_ASAP7_75t_L
Xbufp4 vss vdd p4 p4i BUFx2_ASAP7_75t_L

* phase detector and pump
* The ring slows as vctrl rises, so the PFD's lead pulse (ref ahead of fdiv) drives the pump's sink.
Xpfd ref fdiv rsti lead leadb lag lagb vdd vss es_pfd
Xcp lag lagb lead leadb t0i t1i t2i eni icp vctrl vdd vss es_cp

* bias and filter
Xbias vdd icp ipre vdd vss es_bias
Xlf vctrl prei s0i s1i ipre vdd vss es_lf

* ring and converters
Xvco vctrl b0i b1i b2i b3i ckp ckn vdd vss es_vco
Xd2sdiv ckp ckn ckdiv vdd vss es_vco_d2s
Xd2sout ckp ckn ckout vdd vss es_vco_d2s

* divider
Xmmd ckdiv p0i p1i p2i p3i p4i fdiv fdivh vdd vss es_mmd

* gate and output
Xgate ckout gatei ckg vdd vss es_clkgate
Xout ckg clk_out vdd vss es_outbuf

* long-net estimates
Cwvctrl vctrl vss {5f*wire}
Cwckdiv ckdiv vss {3f*wire}
Cwckout ckout vss {3f*wire}
Cwref ref vss {5f*wire}
Cwfdiv fdiv vss {3f*wire}
Cwfdivh fdivh vss {3f*wire}
Cwclk clk_out vss {10f*wire}
Cwb0 b0i vss {2f*wire}
Cwb1 b1i vss {2f*wire}
Cwb2 b2i vss {2f*wire}
Cwb3 b3i vss {2f*wire}
Cwt0 t0i vss {2f*wire}
Cwt1 t1i vss {2f*wire}
Cwt2 t2i vss {2f*wire}
Cwpre prei vss {2f*wire}
Cws0 s0i vss {2f*wire}
Cws1 s1i vss {2f*wire}
Cwen eni vss {2f*wire}
Cwrst rsti vss {2f*wire}
Cwgate gatei vss {2f*wire}
Cwp0 p0i vss {2f*wire}
Cwp1 p1i vss {2f*wire}
Cwp2 p2i vss {2f*wire}
Cwp3 p3i vss {2f*wire}
Cwp4 p4i vss {2f*wire}

* wire loads
Cwlead lead vss {0.15f*wire}
Cwleadb leadb vss {0.15f*wire}
Cwlag lag vss {0.15f*wire}
Cwlagb lagb vss {0.15f*wire}
Cwicp icp vss {0.15f*wire}
Cwipre ipre vss {0.15f*wire}
Cwckp ckp vss {0.15f*wire}
Cwckn ckn vss {0.15f*wire}
Cwckg ckg vss {0.15f*wire}
.ends es_pll
