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
* Steps of 20 ps through 100 ohm; each level holds 1.4 ns, the first 0.4 ns of it for settling
* (the first level 1.8 ns, with start-up).
Vc vcs 0 PWL(0 0 1.78n 0 1.8n {vlo} 3.18n {vlo} 3.2n {vmid} 4.58n {vmid} 4.6n {vhi} 5.98n {vhi} 6.0n {vdd} 7.4n {vdd})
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

.option method=trap klu

* duty cycle at V_mid, output tap
.meas tran tr_vmid when v(ck_out)={vdd/2} rise=1 td=3.6n
.meas tran tf1_vmid when v(ck_out)={vdd/2} fall=1 td=3.6n
.meas tran tf2_vmid when v(ck_out)={vdd/2} fall=2 td=3.6n
.meas tran per_vmid trig v(ck_out) val={vdd/2} rise=1 td=3.6n targ v(ck_out) val={vdd/2} rise=2 td=3.6n

* power of es_vco and both converters at V_mid
.meas tran iosc_vmid avg i(Vosc) from=3.6n to=4.58n
