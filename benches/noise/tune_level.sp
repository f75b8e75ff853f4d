* es_vco's mean output level at one vctrl, for the tuning stage's noise deck
* The wrapper deck sets .param vc and band and includes the corner header, the netlist, es_vco and the kit cells
* before this file; its .tran saves ckp and ckn.

.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* band bits through kit buffers
Vb0 b0s 0 {b0v}
Vb1 b1s 0 {b1v}
Vb2 b2s 0 {b2v}
Vb3 b3s 0 {b3v}
Xbuf0 vss vdd b0s b0 BUFx2_ASAP7_75t_L
Xbuf1 vss vdd b1s b1 BUFx2_ASAP7_75t_L
Xbuf2 vss vdd b2s b2 BUFx2_ASAP7_75t_L
Xbuf3 vss vdd b3s b3 BUFx2_ASAP7_75t_L

* control voltage through 100 ohm
Vc vcs 0 {vc}
Rc vcs vctrl 100

* oscillator and its two converters, as in es_pll
Xvco vctrl b0 b1 b2 b3 ckp ckn vdd vss es_vco
Xd2s_out ckp ckn ck_out vdd vss es_vco_d2s
Xd2s_div ckp ckn ck_div vdd vss es_vco_d2s

* wire loads
Cw_vctrl vctrl vss {5f*wire}
Cw_b0 b0 vss {2f*wire}
Cw_b1 b1 vss {2f*wire}
Cw_b2 b2 vss {2f*wire}
Cw_b3 b3 vss {2f*wire}
Cw_out ck_out vss {3f*wire}
Cw_div ck_div vss {3f*wire}
Cw_ckp ckp vss {0.15f*wire}
Cw_ckn ckn vss {0.15f*wire}

* start-up kick and the tuning amplifiers' outputs near their operating point, as in the band runs
.ic v(xvco.a0p)={vdd} v(xvco.a0n)=0
.ic v(xvco.xv2i.ga)=0.384 v(xvco.xv2i.gc)=0.286

.option method=gear vntol=1e-5 abstol=1e-10
