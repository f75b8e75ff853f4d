* es_vco tuning of one band over a vctrl staircase, loaded as in es_pll
* The wrapper deck sets .param band, includes the corner header, the netlist, es_vco, es_mmd and the kit
* cells, and the staircase source Vc (from vcs to 0) before this file. The vco bench's staircase has four levels
* (0, V_lo, V_hi, vdd), the characterisation's seven. The wrapper's .tran takes its maximum step from the
* bench (step.txt) and saves ckp and ckn, so that a level whose swing falls reads as a stop.

.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}

* supplies
* The oscillator and its converters have their own supply, so its current is their power.
Vosc vdd_osc 0 {vdd}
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

* control voltage through 100 ohm
Rc vcs vctrl 100

* oscillator
Xvco vctrl b0 b1 b2 b3 ckp ckn vdd_osc vss es_vco

* converters: output tap and divider tap
Xd2s_out ckp ckn ck_out vdd_osc vss es_vco_d2s
Xd2s_div ckp ckn ck_div vdd_osc vss es_vco_d2s

* divider tap load: es_mmd at modulus 20, its fdiv and fdivh each into a logic kit buffer
Vp0 p0s 0 0
Vp1 p1s 0 0
Vp2 p2s 0 {vdd}
Vp3 p3s 0 0
Vp4 p4s 0 {vdd}
Xbp0 vss vdd_kit p0s p0 BUFx2_ASAP7_75t_L
Xbp1 vss vdd_kit p1s p1 BUFx2_ASAP7_75t_L
Xbp2 vss vdd_kit p2s p2 BUFx2_ASAP7_75t_L
Xbp3 vss vdd_kit p3s p3 BUFx2_ASAP7_75t_L
Xbp4 vss vdd_kit p4s p4 BUFx2_ASAP7_75t_L
Xmmd ck_div p0 p1 p2 p3 p4 fdiv fdivh vdd_load vss es_mmd
Xfdiv vss vdd_kit fdiv fdiv_logic BUFx2_ASAP7_75t_L
Xfdivh vss vdd_kit fdivh fdivh_logic BUFx2_ASAP7_75t_L
Cfdiv_logic fdiv_logic vss {6.9f*cfac} $ first level of the routed logic's clock tree (as in the loop bench)
Cfdivh_logic fdivh_logic vss {5.1f*cfac} $ first level of the routed logic's clock tree (as in the loop bench)

* output tap load: es_clkgate open, es_outbuf into the spine's 30 fF
Vgate gates 0 {vdd}
Xbgate vss vdd_kit gates gate_en BUFx2_ASAP7_75t_L
Xgate ck_out gate_en ckg vdd_load vss es_clkgate
Xout ckg clk_out vdd_load vss es_outbuf
Cspine clk_out vss 30f

* wire loads
Cw_vctrl vctrl vss {5f*wire}
Cw_b0 b0 vss {2f*wire}
Cw_b1 b1 vss {2f*wire}
Cw_b2 b2 vss {2f*wire}
Cw_b3 b3 vss {2f*wire}
Cw_p0 p0 vss {2f*wire}
Cw_p1 p1 vss {2f*wire}
Cw_p2 p2 vss {2f*wire}
Cw_p3 p3 vss {2f*wire}
Cw_p4 p4 vss {2f*wire}
Cw_gate gate_en vss {2f*wire}
Cw_out ck_out vss {3f*wire}
Cw_div ck_div vss {3f*wire}
Cw_fdiv fdiv vss {3f*wire}
Cw_fdivh fdivh vss {3f*wire}
Cw_clk clk_out vss {10f*wire}
* es_pll's short-net estimates on the ring's outputs and the gate's output: without them the ring ran 0.2 %
* faster here than in the whole loop at the same vctrl (band 7, tt)
Cw_ckp ckp vss {0.15f*wire}
Cw_ckn ckn vss {0.15f*wire}
Cw_ckg ckg vss {0.15f*wire}

* start-up kick
* The divider's TSPC nodes have no DC operating point, so the run starts with uic from this kick.
.ic v(xvco.a0p)={vdd} v(xvco.a0n)=0
* Start the tuning amplifiers' outputs near their operating point: from 0 V they slew for up to 3 ns at ss, -40 C.
* At the lock points of N = 20 ga lies at 0.373 to 0.395 V and gc at 0.269 to 0.303 V over the corners (es_vco_v2i's
* operating point); from 0.32 V the loads' current drifted for tens of ns and the loop bench's preset missed at ss and ff.
.ic v(xvco.xv2i.ga)=0.384 v(xvco.xv2i.gc)=0.286

* Gear, not trap: at ss, -40 C trap's step collapsed to 0.06 ps where band 1 steps from 0.36 to 0.40 V (34 minutes
* for one band); gear ran it in 65 s. Gear's frequencies were within 0.08 % of trap's inside the window in bands 1
* and 8, but 0.5 % off at band 8's V_hi, enough to move a band overlap by several points.
* vntol and abstol as in the loop bench: on a 3 ns run of band 8 at tt they took a quarter of the Newton iterations
* away and moved no frequency by more than 2e-5 of itself
.option method=gear klu vntol=1e-5 abstol=1e-10
