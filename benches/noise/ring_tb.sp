* es_vco at one band and vctrl, loaded by its two converters, for the ring's noise
* The wrapper deck sets .param band and vctl, includes the corner header, the netlist, es_vco and the kit cells
* before this file, and adds the kicks or the held nodes.

.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}

* supplies
Vosc vdd_osc 0 {vdd}
Vkit vdd_kit 0 {vdd}
Vss vss 0 0

* band bits through kit buffers
Vb0 b0s 0 {b0v}
Vb1 b1s 0 {b1v}
Vb2 b2s 0 {b2v}
Vb3 b3s 0 {b3v}
Xbuf0 vss vdd_kit b0s b0 BUFx2_ASAP7_75t_L
Xbuf1 vss vdd_kit b1s b1 BUFx2_ASAP7_75t_L
Xbuf2 vss vdd_kit b2s b2 BUFx2_ASAP7_75t_L
Xbuf3 vss vdd_kit b3s b3 BUFx2_ASAP7_75t_L

* control voltage through 100 ohm
Vc vcs 0 {vctl}
Rc vcs vctrl 100

* oscillator
Xvco vctrl b0 b1 b2 b3 ckp ckn vdd_osc vss es_vco

* converters: output tap and divider tap
Xd2s_out ckp ckn ck_out vdd_osc vss es_vco_d2s
Xd2s_div ckp ckn ck_div vdd_osc vss es_vco_d2s

* converter loads
* The input of es_clkgate and that of es_mmd each take 0.77 to 0.79 fF of charge over a rising edge at tt. The
* converters' CMOS outputs keep the ring apart from them: at tt, band 7, the impulse sensitivity with these
* capacitors was within 0.3 % rms of that under the whole es_mmd, es_clkgate and es_outbuf, at a third of the CPU.
Cin_out ck_out vss 0.8f
Cin_div ck_div vss 0.8f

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
