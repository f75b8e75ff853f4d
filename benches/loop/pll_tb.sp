* Closed-loop testbench around es_pll
* The run's parameters (bits, preset, reference delay, release time) come from the deck that includes this file,
* and its start set (supplies, buffers, PFD, pump, bias, filter) from an operating point included before it.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference: 250 MHz, 20 ps edges, 1 kOhm source
Vref refsrc 0 PULSE(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
Rref refsrc ref_in 1k

* static codes through 1 kOhm
Vb0 b0s 0 {vdd*bit_b0}
Vb1 b1s 0 {vdd*bit_b1}
Vb2 b2s 0 {vdd*bit_b2}
Vb3 b3s 0 {vdd*bit_b3}
Vt0 t0s 0 {vdd*bit_t0}
Vt1 t1s 0 {vdd*bit_t1}
Vt2 t2s 0 {vdd*bit_t2}
Vpre pres 0 0
Vs0 s0s 0 {vdd}
Vs1 s1s 0 {vdd}
Ven ens 0 {vdd}
Vgate gates 0 {vdd}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rpre pres pre 1k
Rs0 s0s s0 1k
Rs1 s1s s1 1k
Ren ens en 1k
Rgate gates gate_en 1k

* PFD held in reset until the loop is closed
Vrst rsts 0 PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rrst rsts rst 1k

* modulator: N = 20, fraction 0, reset released at 1 ns
Vmrst mrsts 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vlow lows 0 0
Vhigh highs 0 {vdd}
* The d_cosim model card, with the path of the compiled modulator, is written by the run script.
Amash_in [mrsts fdiv highs lows] [drst dfdiv dhigh dlow] mash_adc
.model mash_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Amash [drst dfdiv dhigh dlow dhigh dlow dlow
+ dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow
+ dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow] [dp4 dp3 dp2 dp1 dp0] mash
Amash_out [dp4 dp3 dp2 dp1 dp0] [p4 p3 p2 p1 p0] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* the analog part, the spine input it drives, and the logic's kit buffers on the divider's output and half-cycle
* tap, each loaded with the first level of the routed logic's clock tree behind that input: two BUFx16f inputs
* (2.44 fF each in the kit's Liberty) and the routed wire (OpenRCX, flow bench), 2.05 fF on fdiv's, 0.26 fF on
* fdivh's. The modulator's bridge loads fdiv with nothing.
Xpll ref_in clk_out b0 b1 b2 b3 t0 t1 t2 pre s0 s1 en rst gate_en p0 p1 p2 p3 p4 fdiv fdivh vdd vss es_pll
Cspine clk_out vss 30f
Xfdiv vss vdd fdiv fdiv_logic BUFx2_ASAP7_75t_L
Cfdiv_logic fdiv_logic vss {6.9f*cfac}
Xfdivh vss vdd fdivh fdivh_logic BUFx2_ASAP7_75t_L
Cfdivh_logic fdivh_logic vss {5.1f*cfac}

* start state of the sources that the operating point does not hold; the rest comes from the start set
.ic v(b0s)={vdd*bit_b0} v(b0)={vdd*bit_b0} v(b1s)={vdd*bit_b1} v(b1)={vdd*bit_b1}
.ic v(b2s)={vdd*bit_b2} v(b2)={vdd*bit_b2} v(b3s)={vdd*bit_b3} v(b3)={vdd*bit_b3}
.ic v(gates)={vdd} v(gate_en)={vdd}

* filter preset: vctrl starts below the C1 node by the push of the ring's start-up, so both meet at vpre
.ic v(xpll.vctrl)={vpre-jump} v(xpll.xlf.c1n)={vpre}

* ring start-up kick
.ic v(xpll.xvco.a0p)={vdd} v(xpll.xvco.a0n)=0
* Start the tuning amplifiers' outputs near their operating point: from 0 V they slew for up to 3 ns at ss, -40 C.
* At the lock points of N = 20 ga lies at 0.373 to 0.395 V and gc at 0.269 to 0.303 V over the corners (es_vco_v2i's
* operating point); from 0.32 V the loads' current drifted for tens of ns and the loop bench's preset missed at ss and ff.
.ic v(xpll.xvco.xv2i.ga)=0.384 v(xpll.xvco.xv2i.gc)=0.286
