* Loop filter with precharge
.subckt es_lf vctrl pre s0 s1 ipre vdd vss
.param rz=7.2k c1=18p c2=0.9p r_step=11.5k r_top=750k r_ref=32k r_p=152k

* filter
Rz    vctrl c1n   {rz*rfac}
C1    c1n   vss   {c1*cfac}
C2    vctrl vss   {c2*cfac}

* level decode
* Keep the enable edge near 100 ps with the long No devices. A faster edge into the 16-fin output switches
* stalls the transient solver.
Ni1   preb  pre   vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static control inverter
Ni2   preb  pre   vdd   vdd  pmos_lvt nfin=1 l=20n  $ minimum, static control inverter
Ni3   s1b   s1    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static control inverter
Ni4   s1b   s1    vdd   vdd  pmos_lvt nfin=1 l=20n  $ minimum, static control inverter
Nk1   slo   preb  vss   vss  nmos_lvt nfin=1 l=20n  $ slo = nor(preb, s1, s0), s = -1
Nk2   slo   s1    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static level decode
Nk3   slo   s0    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static level decode
Nk4   kx1   preb  vdd   vdd  pmos_lvt nfin=2 l=20n  $ x2 of Nk1, three-high series stack
Nk5   kx2   s1    kx1   vdd  pmos_lvt nfin=2 l=20n  $ as Nk4, three-high series stack
Nk6   slo   s0    kx2   vdd  pmos_lvt nfin=2 l=20n  $ as Nk4, three-high series stack
Nq1   shi   preb  vss   vss  nmos_lvt nfin=1 l=20n  $ shi = nor(preb, s1b, s0), s = +1
Nq2   shi   s1b   vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static level decode
Nq3   shi   s0    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static level decode
Nq4   qx1   preb  vdd   vdd  pmos_lvt nfin=2 l=20n  $ x2 of Nq1, three-high series stack
Nq5   qx2   s1b   qx1   vdd  pmos_lvt nfin=2 l=20n  $ as Nq4, three-high series stack
Nq6   shi   s0    qx2   vdd  pmos_lvt nfin=2 l=20n  $ as Nq4, three-high series stack
No1   on    s1    ox1   vss  nmos_lvt nfin=2 l=80n  $ on = not(s1 s0 + preb), long for a slow enable edge
No2   ox1   s0    vss   vss  nmos_lvt nfin=2 l=80n  $ series with No1; long for slow edge
No3   on    preb  vss   vss  nmos_lvt nfin=1 l=80n  $ long; one fin matches the No1-No2 stack
No4   ox2   s1    vdd   vdd  pmos_lvt nfin=2 l=80n  $ long pull-up on s1, slow edge
No5   ox2   s0    vdd   vdd  pmos_lvt nfin=2 l=80n  $ long pull-up on s0, as No4
No6   on    preb  ox2   vdd  pmos_lvt nfin=2 l=80n  $ long; series with No4 or No5
No7   onb   on    vss   vss  nmos_lvt nfin=2 l=80n  $ long onb inverter, slow enable edge
No8   onb   on    vdd   vdd  pmos_lvt nfin=2 l=80n  $ as No7, slow enable edge

* mid level
* V_mid = 0.80 V_d + 0.17 V_p + 0.03 vdd: V_d an NMOS diode and V_p = vdd - V_sg of the fold diode, both at the same
* 5 uA copy of ipre. The copy falls as R rises: V_d falls with it and V_p rises, so R from 0.8 to 1.2 moves V_mid 9 mV
* at ff, -40 C where the diode alone moved it 16 mV. 0.34 to 0.35 V when cold, where the step is widest, 0.32 to
* 0.34 V when hot.
Nrn   rnx   ipre  vss   vss  nmos_lvt nfin=2 l=40n  $ 5 uA copy of ipre
Nrns  rp    on    rnx   vss  nmos_lvt nfin=2 l=20n  $ min-length switch, opens when on = 0
Nrp   rp    rp    rs    vdd  pmos_lvt nfin=2 l=40n  $ folds the copy up; its drain gives V_p
Nrq   rd    rp    rs    vdd  pmos_lvt nfin=2 l=40n  $ 1:1 to Nrp, feeds the diode
Nrd   rd    rd    vss   vss  nmos_lvt nfin=2 l=40n  $ reference diode; 2 fins for the 0.33 V that balances V_p
Nrs   rs    onb   vdd   vdd  pmos_lvt nfin=8 l=20n  $ fold supply switch, 9 mV at 10 uA; else R_p leaks via Nrp when off
Nmt   mt    onb   vdd   vdd  pmos_lvt nfin=4 l=20n  $ switch, under 0.5 % of 750 k
Rmt   mt    m     {r_top*rfac}
Rmd   rd    m     {r_ref*rfac}
Rmp   rp    m     {r_p*rfac}

* step
* The step current runs through R_step between C1 and the feedback input, from a source into one and out of a
* sink at the other: C1 rests at V_mid + s ipre R_step / 2, and neither the mid-level divider nor the output
* switches carry it. The step is 0.11 V at tt and 0.09 to 0.12 V over the corners: one over 0.13 V when cold would
* not fit between the pump's 0.22 and 0.48 V.
Nip   ipre  ipre  vss   vss  nmos_lvt nfin=8 l=40n  $ terminates ipre, 2.5 uA a fin
Nka   kax   ipre  vss   vss  nmos_lvt nfin=4 l=40n  $ 10 uA, sinks from the feedback for s = +1
Nkas  fb    shi   kax   vss  nmos_lvt nfin=4 l=20n  $ min-length switch
Nkb   kbx   ipre  vss   vss  nmos_lvt nfin=4 l=40n  $ 10 uA, sinks from C1 for s = -1
Nkbs  c1n   slo   kbx   vss  nmos_lvt nfin=4 l=20n  $ min-length switch
Nfa   fax   ipre  vss   vss  nmos_lvt nfin=4 l=40n  $ 10 uA into the fold for s = -1
Nfas  pia   slo   fax   vss  nmos_lvt nfin=4 l=20n  $ min-length switch
Npia  pia   pia   vdd   vdd  pmos_lvt nfin=4 l=40n  $ fold diode
Npoa  fb    pia   vdd   vdd  pmos_lvt nfin=4 l=40n  $ 1:1, sources into the feedback for s = -1
Npua  pia   slo   vdd   vdd  pmos_lvt nfin=1 l=20n  $ holds the fold off, else Npoa leaks into the feedback
Nfb   fbx   ipre  vss   vss  nmos_lvt nfin=4 l=40n  $ 10 uA into the fold for s = +1
Nfbs  pib   shi   fbx   vss  nmos_lvt nfin=4 l=20n  $ min-length switch
Npib  pib   pib   vdd   vdd  pmos_lvt nfin=4 l=40n  $ fold diode
Npob  c1n   pib   vdd   vdd  pmos_lvt nfin=4 l=40n  $ 1:1, sources into C1 for s = +1
Npub  pib   shi   vdd   vdd  pmos_lvt nfin=1 l=20n  $ holds the fold off, else Npob leaks into C1
Rs    c1n   fb    {r_step*rfac}

* buffer bias
Ntn   tnx   ipre  vss   vss  nmos_lvt nfin=6 l=40n  $ 6 fins of ipre's 2.5 uA: 12 uA tail at tt, 9 uA at ss
Ntns  tn    on    tnx   vss  nmos_lvt nfin=4 l=20n  $ min-length tail switch, opens when on = 0
Nbp   bpx   ipre  vss   vss  nmos_lvt nfin=6 l=40n  $ as Ntn, into the PMOS tail diode
Nbps  bp    on    bpx   vss  nmos_lvt nfin=4 l=20n  $ min-length switch, opens when on = 0
Nbpd  bp    bp    vdd   vdd  pmos_lvt nfin=6 l=40n  $ PMOS tail diode, 1:1 to Ntp
Ntp   tp    bp    vdd   vdd  pmos_lvt nfin=6 l=40n  $ PMOS tail, matched to Nbpd

* class-AB buffer
Nn1   pa    m     tn    vss  nmos_lvt nfin=16 l=20n $ NMOS half on the target; weak inversion leaves the tail its headroom
Nn2   pb    fb    tn    vss  nmos_lvt nfin=16 l=20n $ NMOS half on the feedback, matched to Nn1
Np1   na    m     tp    vdd  pmos_lvt nfin=16 l=20n $ PMOS half on the target, as Nn1
Np2   nbb   fb    tp    vdd  pmos_lvt nfin=16 l=20n $ PMOS half on the feedback, matched to Np1
Npa   pa    pa    vdd   vdd  pmos_lvt nfin=4 l=40n  $ carries Nn1 + Np2; long, as Nop
Npb   pb    pb    vdd   vdd  pmos_lvt nfin=2 l=20n  $ diode for Nn2, 1:1 to Npb2
Npb2  na    pb    vdd   vdd  pmos_lvt nfin=2 l=20n  $ adds Nn2 to the sink side
Nna   na    na    vss   vss  nmos_lvt nfin=4 l=40n  $ carries Np1 + Nn2; long, as Non
Nnb   nbb   nbb   vss   vss  nmos_lvt nfin=2 l=20n  $ diode for Np2, 1:1 to Nnb2
Nnb2  pa    nbb   vss   vss  nmos_lvt nfin=2 l=20n  $ adds Np2 to the source side
Nop   out   pa    vdd   vdd  pmos_lvt nfin=32 l=40n $ x8: 100 uA quiescent at tt, 76 uA at ss; long for gain
Non   out   na    vss   vss  nmos_lvt nfin=32 l=40n $ x8, as Nop
Npof  pa    on    vdd   vdd  pmos_lvt nfin=1 l=20n  $ output off when pre = 0
Nnof  na    onb   vss   vss  nmos_lvt nfin=1 l=20n  $ minimum; as Npof, turns Non off

* output switches, loop at C1
Nw1   out   on    c1n   vss  nmos_lvt nfin=16 l=20n $ 0.3 k at ff to 0.6 k at ss, inside the loop
Nw2   out   onb   c1n   vdd  pmos_lvt nfin=16 l=20n $ PMOS half of the C1 switch, as Nw1
Nw3   out   on    vctrl vss  nmos_lvt nfin=4 l=20n  $ quarter of Nw1: C2 is C1/20
Nw4   out   onb   vctrl vdd  pmos_lvt nfin=4 l=20n  $ PMOS half of the vctrl switch, as Nw3

* wire loads
Cw1   c1n   vss  {0.15f*wire}
Cw2   preb  vss  {0.15f*wire}
Cw3   s1b   vss  {0.15f*wire}
Cw4   slo   vss  {0.15f*wire}
Cw5   kx1   vss  {0.15f*wire}
Cw6   kx2   vss  {0.15f*wire}
Cw7   shi   vss  {0.15f*wire}
Cw8   qx1   vss  {0.15f*wire}
Cw9   qx2   vss  {0.15f*wire}
Cw10  on    vss  {0.15f*wire}
Cw11  ox1   vss  {0.15f*wire}
Cw12  ox2   vss  {0.15f*wire}
Cw13  onb   vss  {0.15f*wire}
Cw14  rnx   vss  {0.15f*wire}
Cw15  rp    vss  {0.15f*wire}
Cw16  rd    vss  {0.15f*wire}
Cw17  mt    vss  {0.15f*wire}
Cw18  m     vss  {0.15f*wire}
Cw19  rs    vss  {0.15f*wire}
Cw20  kax   vss  {0.15f*wire}
Cw21  fb    vss  {0.15f*wire}
Cw22  kbx   vss  {0.15f*wire}
Cw23  fax   vss  {0.15f*wire}
Cw24  pia   vss  {0.15f*wire}
Cw25  fbx   vss  {0.15f*wire}
Cw26  pib   vss  {0.15f*wire}
Cw27  tnx   vss  {0.15f*wire}
Cw28  tn    vss  {0.15f*wire}
Cw29  bpx   vss  {0.15f*wire}
Cw30  bp    vss  {0.15f*wire}
Cw31  tp    vss  {0.15f*wire}
Cw32  pa    vss  {0.15f*wire}
Cw33  pb    vss  {0.15f*wire}
Cw34  na    vss  {0.15f*wire}
Cw35  nbb   vss  {0.15f*wire}
Cw36  out   vss  {0.15f*wire}
.ends es_lf
