* Output path from the ring through the gate and the output buffer into the spine
* The wrapper deck sets .param band, vpre and jump, includes the corner header, the netlist, es_vco and the kit
* cells, and sets the enable source Ven (from ens to 0) before this file.

.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}

* supplies
* The gate and the output buffer have their own supply, so its current is their power.
Vosc vdd_osc 0 {vdd}
Vout vdd_out 0 {vdd}
Vkit vdd_kit 0 {vdd}
Vload vdd_load 0 {vdd}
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

* filter, precharge off
* vctrl sees the filter as in lock: C2, and the zero resistor to C1, both preset below. One kit buffer holds pre,
* s0 and s1 low. ipre is left on its diode, since with pre low every device that it biases is switched off.
Vpre pres 0 0
Xbpre vss vdd_kit pres pre BUFx2_ASAP7_75t_L
Xlf vctrl pre pre pre ipre vdd_load vss es_lf

* oscillator
Xvco vctrl b0 b1 b2 b3 ckp ckn vdd_osc vss es_vco

* converters: output tap and divider tap
Xd2s_out ckp ckn ck_out vdd_osc vss es_vco_d2s
Xd2s_div ckp ckn ck_div vdd_osc vss es_vco_d2s

* divider tap load: the divider's first cell, dividing by two
* The rest of es_mmd loads nothing that the ring sees: with the whole divider at modulus 20 the ring ran within
* 1e-7 of this frequency (band 10 at tt), for half as much CPU again.
Xdiv0 ck_div vss vss ck_div2 fdiv vdd_load vss es_div23_tspc

* gate enable through the kit buffer, gate, output buffer and spine input
Xbgate vss vdd_kit ens gate_en BUFx2_ASAP7_75t_L
Xgate ck_out gate_en ckg vdd_out vss es_clkgate
Xout ckg clk_out vdd_out vss es_outbuf
Cspine clk_out vss 30f

* wire loads
Cw_vctrl vctrl vss {5f*wire}
Cw_b0 b0 vss {2f*wire}
Cw_b1 b1 vss {2f*wire}
Cw_b2 b2 vss {2f*wire}
Cw_b3 b3 vss {2f*wire}
Cw_pre pre vss {2f*wire}
Cw_gate gate_en vss {2f*wire}
Cw_out ck_out vss {3f*wire}
Cw_div ck_div vss {3f*wire}
Cw_fdiv fdiv vss {3f*wire}
Cw_ck_div2 ck_div2 vss {0.15f*wire}
Cw_clk clk_out vss {10f*wire}
Cw_ckp ckp vss {0.15f*wire}
Cw_ckn ckn vss {0.15f*wire}
Cw_ckg ckg vss {0.15f*wire}
Cw_ipre ipre vss {0.15f*wire}

* start state
* The ring starts from a kick, and the tuning amplifiers at their operating point, as in the oscillator bench.
* The filter is preset with vctrl below the C1 node by the push of the ring's start-up, so that both meet at vpre.
.ic v(xvco.a0p)={vdd} v(xvco.a0n)=0
.ic v(xvco.xv2i.ga)=0.384 v(xvco.xv2i.gc)=0.286
.ic v(vctrl)={vpre-jump} v(xlf.c1n)={vpre}

.option method=gear klu vntol=1e-5 abstol=1e-10
