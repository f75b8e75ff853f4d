* es_mmd bench body: clock, modulus bit buffers and loads around one es_mmd
* Needs .param fin (Hz), the modulus bits as sources from nodes pg0..pg4, and the corner's vdd and wire; the
* caller sets .tran.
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
* the divider, its fdiv and fdivh each loaded by the logic's kit buffer and 3 fF of wire
Xmmd ck p0 p1 p2 p3 p4 fdiv fdivh vddm vss es_mmd
Xld vss vdd fdiv fdivb BUFx2_ASAP7_75t_L
Cfd fdiv vss {3f*wire}
Xldh vss vdd fdivh fdivhb BUFx2_ASAP7_75t_L
Cfdh fdivh vss {3f*wire}
* TSPC nodes float in one clock phase and leave no DC operating point: the run starts with uic
.option method=trap abstol=1e-10 vntol=1e-5
