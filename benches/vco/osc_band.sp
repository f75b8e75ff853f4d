* es_vco tuning of one band: vctrl stepped 0, V_lo, V_mid, V_hi, vdd
* The wrapper deck sets .param band and includes the corner header, the netlist and es_vco before this file.

.param vlo={vdd/2-0.125} vmid={vdd/2} vhi={vdd/2+0.125}
.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}

* supplies
* The oscillator and its converters have their own supply, so its current is their power.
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

* control voltage
* Steps of 20 ps through 100 ohm; each level holds 1.2 ns, the first 0.4 ns of it for settling.
Vc vcs 0 PWL(0 0 1.58n 0 1.6n {vlo} 2.78n {vlo} 2.8n {vmid} 3.98n {vmid} 4.0n {vhi} 5.18n {vhi} 5.2n {vdd} 6.4n {vdd})
Rc vcs vctrl 100

* oscillator
Xvco vctrl b0 b1 b2 b3 ckp ckn vdd_osc vss es_vco

* converters: output tap and divider tap
Xd2s_out ckp ckn ck_out vdd_osc vss es_vco_d2s
Xd2s_div ckp ckn ck_div vdd_osc vss es_vco_d2s

* next stages
Xload_out vss vdd_kit ck_out ck_buf BUFx2_ASAP7_75t_L
Cload_buf ck_buf vss 1f
Cload_div ck_div vss 1.5f

* wire loads
Cw_vctrl vctrl vss {5f*wire}
Cw_b0 b0 vss {2f*wire}
Cw_b1 b1 vss {2f*wire}
Cw_b2 b2 vss {2f*wire}
Cw_b3 b3 vss {2f*wire}
Cw_ckp ckp vss {0.15f*wire}
Cw_ckn ckn vss {0.15f*wire}
Cw_out ck_out vss {3f*wire}
Cw_div ck_div vss {3f*wire}

* start-up kick
.ic v(xvco.a0p)={vdd} v(xvco.a0n)=0

.option method=trap
.tran 1p 6.4n 0 2p uic

* frequency: one period at the output tap, 0.4 ns into each level (0.8 ns for the first, with start-up)
.meas tran per_v0 trig v(ck_out) val={vdd/2} rise=1 td=0.8n targ v(ck_out) val={vdd/2} rise=2 td=0.8n
.meas tran per_vlo trig v(ck_out) val={vdd/2} rise=1 td=2.0n targ v(ck_out) val={vdd/2} rise=2 td=2.0n
.meas tran per_vmid trig v(ck_out) val={vdd/2} rise=1 td=3.2n targ v(ck_out) val={vdd/2} rise=2 td=3.2n
.meas tran per_vhi trig v(ck_out) val={vdd/2} rise=1 td=4.4n targ v(ck_out) val={vdd/2} rise=2 td=4.4n
.meas tran per_vdd trig v(ck_out) val={vdd/2} rise=1 td=5.6n targ v(ck_out) val={vdd/2} rise=2 td=5.6n

* duty cycle at V_mid, output tap
.meas tran tr_vmid when v(ck_out)={vdd/2} rise=1 td=3.2n
.meas tran tf1_vmid when v(ck_out)={vdd/2} fall=1 td=3.2n
.meas tran tf2_vmid when v(ck_out)={vdd/2} fall=2 td=3.2n

* power of es_vco and both converters at V_mid
.meas tran iosc_vmid avg i(Vosc) from=3.2n to=3.98n
