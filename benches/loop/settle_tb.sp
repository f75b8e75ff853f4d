* Settling-run testbench: transistor PFD, pump, filter and bias; behavioural oscillator and divider
* The oscillator and divider are one d_osc at f(vctrl) / N, its table fitted to the transistor runs of the same
* corner; the run script writes its model card (osc_fit) and the parameters.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference: 250 MHz, 20 ps edges, 1 kOhm source, kit buffer as in es_pll
Vref refsrc 0 PULSE(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
Rref refsrc ref_in 1k
Xrefbuf vss vdd ref_in ref BUFx2_ASAP7_75t_L

* codes through 1 kOhm and kit buffers
Vt0 t0s 0 {vdd*bit_t0}
Vt1 t1s 0 {vdd*bit_t1}
Vt2 t2s 0 {vdd*bit_t2}
Vpre pres 0 0
Vs0 s0s 0 {vdd}
Vs1 s1s 0 {vdd}
Ven ens 0 {vdd}
Vrst rsts 0 PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rpre pres pre 1k
Rs0 s0s s0 1k
Rs1 s1s s1 1k
Ren ens en 1k
Rrst rsts rst 1k
Xbuft0 vss vdd t0 t0i BUFx2_ASAP7_75t_L
Xbuft1 vss vdd t1 t1i BUFx2_ASAP7_75t_L
Xbuft2 vss vdd t2 t2i BUFx2_ASAP7_75t_L
Xbufpre vss vdd pre prei BUFx2_ASAP7_75t_L
Xbufs0 vss vdd s0 s0i BUFx2_ASAP7_75t_L
Xbufs1 vss vdd s1 s1i BUFx2_ASAP7_75t_L
Xbufen vss vdd en eni BUFx2_ASAP7_75t_L
Xbufrst vss vdd rst rsti BUFx2_ASAP7_75t_L

* transistor PFD, pump, bias and filter, wired as in es_pll
Xpfd ref fdiv rsti lead leadb lag lagb vdd vss es_pfd
Xcp lag lagb lead leadb t0i t1i t2i eni icp vctrl vdd vss es_cp
Xbias vdd icp ipre vdd vss es_bias
Xlf vctrl prei s0i s1i ipre vdd vss es_lf

* behavioural oscillator and divider into the PFD through 1 kOhm
Aosc vctrl dfdiv osc_fit
Afdiv [dfdiv] [fdivs] fdiv_dac
.model fdiv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
Rfdiv fdivs fdiv 1k

* long nets as in es_pll
Cwvctrl vctrl vss {5f*wire}
Cwref ref vss {5f*wire}
Cwfdiv fdiv vss {3f*wire}
