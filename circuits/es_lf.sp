* Loop filter with precharge
.subckt es_lf vctrl pre s0 s1 ipre vdd vss
.param rz=7.2k c1=18p c2=0.9p rdiv=12.8k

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
Nk1   snk   preb  vss   vss  nmos_lvt nfin=1 l=20n  $ snk = nor(preb, s1, s0), s = -1
Nk2   snk   s1    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static level decode
Nk3   snk   s0    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static level decode
Nk4   kx1   preb  vdd   vdd  pmos_lvt nfin=2 l=20n  $ x2 of Nk1, three-high series stack
Nk5   kx2   s1    kx1   vdd  pmos_lvt nfin=2 l=20n  $ as Nk4, three-high series stack
Nk6   snk   s0    kx2   vdd  pmos_lvt nfin=2 l=20n  $ as Nk4, three-high series stack
Nq1   src   preb  vss   vss  nmos_lvt nfin=1 l=20n  $ src = nor(preb, s1b, s0), s = +1
Nq2   src   s1b   vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static level decode
Nq3   src   s0    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, static level decode
Nq4   qx1   preb  vdd   vdd  pmos_lvt nfin=2 l=20n  $ x2 of Nq1, three-high series stack
Nq5   qx2   s1b   qx1   vdd  pmos_lvt nfin=2 l=20n  $ as Nq4, three-high series stack
Nq6   src   s0    qx2   vdd  pmos_lvt nfin=2 l=20n  $ as Nq4, three-high series stack
No1   on    s1    ox1   vss  nmos_lvt nfin=2 l=80n  $ on = not(s1 s0 + preb), long for a slow enable edge
No2   ox1   s0    vss   vss  nmos_lvt nfin=2 l=80n  $ series with No1; long for slow edge
No3   on    preb  vss   vss  nmos_lvt nfin=1 l=80n  $ long; one fin matches the No1-No2 stack
No4   ox2   s1    vdd   vdd  pmos_lvt nfin=2 l=80n  $ long pull-up on s1, slow edge
No5   ox2   s0    vdd   vdd  pmos_lvt nfin=2 l=80n  $ long pull-up on s0, as No4
No6   on    preb  ox2   vdd  pmos_lvt nfin=2 l=80n  $ long; series with No4 or No5
No7   onb   on    vss   vss  nmos_lvt nfin=2 l=80n  $ long onb inverter, slow enable edge
No8   onb   on    vdd   vdd  pmos_lvt nfin=2 l=80n  $ as No7, slow enable edge

* target divider and step
Ndt   mt    onb   vdd   vdd  pmos_lvt nfin=8 l=20n  $ switch, 100 ohm against 12.8 k
Rdt   mt    m     {rdiv*rfac}
Rdb   m     mb    {rdiv*rfac}
Ndb   mb    on    vss   vss  nmos_lvt nfin=6 l=20n  $ switch, matched to Ndt
Nip   ipre  ipre  vss   vss  nmos_lvt nfin=8 l=40n  $ terminates ipre, 2.5 uA a fin
Nsk   skx   ipre  vss   vss  nmos_lvt nfin=8 l=40n  $ 1:1 step current
Nsks  m     snk   skx   vss  nmos_lvt nfin=4 l=20n  $ min-length switch for the sink step
Nsr   srx   ipre  vss   vss  nmos_lvt nfin=8 l=40n  $ 1:1 step current, folded up
Nsrs  pi    src   srx   vss  nmos_lvt nfin=4 l=20n  $ min-length switch for the source step
Npi   pi    pi    vdd   vdd  pmos_lvt nfin=8 l=40n  $ diode, folds the step current up
Npo   m     pi    vdd   vdd  pmos_lvt nfin=8 l=40n  $ 1:1 to Npi, sources the step

* buffer bias
Ntn   tnx   ipre  vss   vss  nmos_lvt nfin=6 l=40n  $ 6 fins at 2.5 uA: 15 uA tail
Ntns  tn    on    tnx   vss  nmos_lvt nfin=4 l=20n  $ min-length tail switch, opens when on = 0
Nbp   bpx   ipre  vss   vss  nmos_lvt nfin=6 l=40n  $ 15 uA into the PMOS tail diode
Nbps  bp    on    bpx   vss  nmos_lvt nfin=4 l=20n  $ min-length switch, opens when on = 0
Nbpd  bp    bp    vdd   vdd  pmos_lvt nfin=6 l=40n  $ PMOS tail diode, 1:1 to Ntp
Ntp   tp    bp    vdd   vdd  pmos_lvt nfin=6 l=40n  $ 15 uA PMOS tail, matched to Nbpd

* class-AB buffer
Nn1   pa    m     tn    vss  nmos_lvt nfin=4 l=20n  $ NMOS half on the target, matched to Nn2
Nn2   pb    c1n   tn    vss  nmos_lvt nfin=4 l=20n  $ NMOS half on c1n, matched to Nn1
Np1   na    m     tp    vdd  pmos_lvt nfin=4 l=20n  $ PMOS half on the target, matched to Np2
Np2   nbb   c1n   tp    vdd  pmos_lvt nfin=4 l=20n  $ PMOS half on c1n, matched to Np1
Npa   pa    pa    vdd   vdd  pmos_lvt nfin=2 l=20n  $ carries Nn1 + Np2
Npb   pb    pb    vdd   vdd  pmos_lvt nfin=2 l=20n  $ diode for Nn2, 1:1 to Npb2
Npb2  na    pb    vdd   vdd  pmos_lvt nfin=2 l=20n  $ adds Nn2 to the sink side
Nna   na    na    vss   vss  nmos_lvt nfin=2 l=20n  $ carries Np1 + Nn2
Nnb   nbb   nbb   vss   vss  nmos_lvt nfin=2 l=20n  $ diode for Np2, 1:1 to Nnb2
Nnb2  pa    nbb   vss   vss  nmos_lvt nfin=2 l=20n  $ adds Np2 to the source side
Nop   out   pa    vdd   vdd  pmos_lvt nfin=12 l=20n $ x6: 90 uA quiescent, 180 uA slew mid-range
Non   out   na    vss   vss  nmos_lvt nfin=12 l=20n $ x6
Npof  pa    on    vdd   vdd  pmos_lvt nfin=1 l=20n  $ output off when pre = 0
Nnof  na    onb   vss   vss  nmos_lvt nfin=1 l=20n  $ minimum; as Npof, turns Non off

* output switches, loop at C1
Nw1   out   on    c1n   vss  nmos_lvt nfin=16 l=20n $ 200 ohm into 21.6 pF at ss
Nw2   out   onb   c1n   vdd  pmos_lvt nfin=16 l=20n $ PMOS half of the C1 switch, as Nw1
Nw3   out   on    vctrl vss  nmos_lvt nfin=4 l=20n  $ quarter of Nw1: C2 is C1/20
Nw4   out   onb   vctrl vdd  pmos_lvt nfin=4 l=20n  $ PMOS half of the vctrl switch, as Nw3

* wire loads
Cw1   c1n   vss  {0.15f*wire}
Cw2   preb  vss  {0.15f*wire}
Cw3   s1b   vss  {0.15f*wire}
Cw4   snk   vss  {0.15f*wire}
Cw5   kx1   vss  {0.15f*wire}
Cw6   kx2   vss  {0.15f*wire}
Cw7   src   vss  {0.15f*wire}
Cw8   qx1   vss  {0.15f*wire}
Cw9   qx2   vss  {0.15f*wire}
Cw10  on    vss  {0.15f*wire}
Cw11  ox1   vss  {0.15f*wire}
Cw12  ox2   vss  {0.15f*wire}
Cw13  onb   vss  {0.15f*wire}
Cw14  mt    vss  {0.15f*wire}
Cw15  m     vss  {0.15f*wire}
Cw16  mb    vss  {0.15f*wire}
Cw18  skx   vss  {0.15f*wire}
Cw19  srx   vss  {0.15f*wire}
Cw20  pi    vss  {0.15f*wire}
Cw21  tnx   vss  {0.15f*wire}
Cw22  tn    vss  {0.15f*wire}
Cw23  bpx   vss  {0.15f*wire}
Cw24  bp    vss  {0.15f*wire}
Cw25  tp    vss  {0.15f*wire}
Cw26  pa    vss  {0.15f*wire}
Cw27  pb    vss  {0.15f*wire}
Cw28  na    vss  {0.15f*wire}
Cw29  nbb   vss  {0.15f*wire}
Cw30  out   vss  {0.15f*wire}
.ends es_lf
