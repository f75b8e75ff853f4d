* es_mmd bench body: clock, modulus bits and load around one es_mmd
* Needs .param fin (Hz), b0..b4 (modulus bits) and the corner's vdd and wire; the caller sets .tran.
.param tin={1/fin} tedge={0.15/fin}
Vdd vdd 0 {vdd}
Vss vss 0 0
* the divider's own supply, for its power
Vmmd vddm 0 {vdd}
* clock: PULSE with 15 % edges through two kit inverters, 3 fF of ck tap wire
Vck ckg 0 PULSE(0 {vdd} 0 {tedge} {tedge} {0.5*tin-tedge} {tin})
Xck1 vss vdd ckg ckb INVx2_ASAP7_75t_L
Xck2 vss vdd ckb ck INVx2_ASAP7_75t_L
Cck ck vss {3f*wire}
* modulus bits through kit buffers, 2 fF of wire each
Vp0 pg0 0 {vdd*b0}
Vp1 pg1 0 {vdd*b1}
Vp2 pg2 0 {vdd*b2}
Vp3 pg3 0 {vdd*b3}
Vp4 pg4 0 {vdd*b4}
Xbp0 vss vdd pg0 p0 BUFx2_ASAP7_75t_L
Xbp1 vss vdd pg1 p1 BUFx2_ASAP7_75t_L
Xbp2 vss vdd pg2 p2 BUFx2_ASAP7_75t_L
Xbp3 vss vdd pg3 p3 BUFx2_ASAP7_75t_L
Xbp4 vss vdd pg4 p4 BUFx2_ASAP7_75t_L
Cp0 p0 vss {2f*wire}
Cp1 p1 vss {2f*wire}
Cp2 p2 vss {2f*wire}
Cp3 p3 vss {2f*wire}
Cp4 p4 vss {2f*wire}
* the divider, loaded by the logic's kit buffer and 3 fF of fdiv wire
Xmmd ck p0 p1 p2 p3 p4 fdiv vddm vss es_mmd
Xld vss vdd fdiv fdivb BUFx2_ASAP7_75t_L
Cfd fdiv vss {3f*wire}
* TSPC nodes float in one clock phase and leave no DC operating point: the run starts with uic
.option method=trap abstol=1e-10 vntol=1e-5
