* Charge pump
.subckt es_cp up upb dn dnb t0 t1 t2 en icp vctrl vdd vss

* trim, first stage
* The two stages give near-geometric steps: (5 + t0 + 2 t1) / 12 here, then 15/8 with t2,
* a span of 3.0 (about 1.17^7).
Nd    icp   icp   vss   vss  nmos_lvt nfin=12 l=40n $ terminates icp, 1.7 uA a fin
Nob   pd    icp   vss   vss  nmos_lvt nfin=5 l=40n  $ base, 8.3 uA
No0   s0n   icp   vss   vss  nmos_lvt nfin=1 l=40n  $ t0 unit
Ns0   pd    t0    s0n   vss  nmos_lvt nfin=2 l=20n  $ t0 switch
No1   s1n   icp   vss   vss  nmos_lvt nfin=2 l=40n  $ t1, two units
Ns1   pd    t1    s1n   vss  nmos_lvt nfin=4 l=20n  $ t1 switch

* trim, second stage
Npd   pd    pd    vdd   vdd  pmos_lvt nfin=8 l=40n  $ stage 2 diode
Npb   nd    pd    vdd   vdd  pmos_lvt nfin=8 l=40n  $ base copy
Np2   s2p   pd    vdd   vdd  pmos_lvt nfin=7 l=40n  $ t2 adds 7/8
Ns2   nd    t2    s2p   vss  nmos_lvt nfin=4 l=20n  $ t2 switch, low side of the copy

* current sources
Nnd   nd    nd    vss   vss  nmos_lvt nfin=8 l=40n  $ down-source diode
Ndn   sn    nd    vss   vss  nmos_lvt nfin=32 l=40n $ 4 x, 3.1 uA a fin at code 7 for 0.1 V headroom
Nup   sp    pbu   vdd   vdd  pmos_lvt nfin=40 l=40n $ 2.5 uA a fin at code 7, gate set by the replica amplifier

* replica leg
Nrp   rsp   pbu   vdd   vdd  pmos_lvt nfin=10 l=40n $ 1/4 of Nup for the replica
Nrpp  rep   vss   rsp   vdd  pmos_lvt nfin=4 l=20n  $ on-switch copy
Nrpn  rep   vdd   rsp   vss  nmos_lvt nfin=4 l=20n  $ on-switch copy
Nrnn  rep   vdd   rsn   vss  nmos_lvt nfin=4 l=20n  $ on-switch copy
Nrnp  rep   vss   rsn   vdd  pmos_lvt nfin=4 l=20n  $ on-switch copy
Nrn   rsn   nd    vss   vss  nmos_lvt nfin=8 l=40n  $ 1/4 of Ndn for the replica

* replica amplifier
Nat   at    icp   vss   vss  nmos_lvt nfin=4 l=40n  $ 6.7 uA tail
Na1   aa    rep   at    vss  nmos_lvt nfin=4 l=40n  $ NMOS half on rep, matched to Na2
Na2   pbu   vctrl at    vss  nmos_lvt nfin=4 l=40n  $ NMOS half on vctrl, matched to Na1
Nam1  aa    aa    vdd   vdd  pmos_lvt nfin=4 l=80n  $ long mirror diode, matched to Nam2
Nam2  pbu   aa    vdd   vdd  pmos_lvt nfin=4 l=80n  $ long loads for gain, matching at the rails
Nbt   bt    pd    vdd   vdd  pmos_lvt nfin=4 l=40n  $ 4 to 6.7 uA tail, follows the code
Nb1   ba    rep   bt    vdd  pmos_lvt nfin=4 l=40n  $ PMOS half on rep, matched to Nb2
Nb2   pbu   vctrl bt    vdd  pmos_lvt nfin=4 l=40n  $ PMOS half on vctrl, matched to Nb1
Nbm1  ba    ba    vss   vss  nmos_lvt nfin=4 l=80n  $ long mirror diode, matched to Nbm2
Nbm2  pbu   ba    vss   vss  nmos_lvt nfin=4 l=80n  $ long load for gain, as Nam2
Cpbu  pbu   vdd   {1p*cfac}                         $ dominant pole of the replica loop

* dummy follower
Nct   ct    icp   vss   vss  nmos_lvt nfin=4 l=40n  $ 6.7 uA tail
Nc1   ca    vctrl ct    vss  nmos_lvt nfin=4 l=20n  $ NMOS half on vctrl, matched to Nc2
Nc2   dum   dum   ct    vss  nmos_lvt nfin=4 l=20n  $ NMOS half on dum, matched to Nc1
Ncm1  ca    ca    vdd   vdd  pmos_lvt nfin=4 l=40n  $ mirror diode, matched to Ncm2
Ncm2  dum   ca    vdd   vdd  pmos_lvt nfin=4 l=40n  $ mirror load, matched to Ncm1
Ndt   dt    pd    vdd   vdd  pmos_lvt nfin=4 l=40n  $ 4 to 6.7 uA tail, follows the code
Nd1   da    vctrl dt    vdd  pmos_lvt nfin=4 l=20n  $ PMOS half on vctrl, matched to Nd2
Nd2   dum   dum   dt    vdd  pmos_lvt nfin=4 l=20n  $ PMOS half on dum, matched to Nd1
Ndm1  da    da    vss   vss  nmos_lvt nfin=4 l=40n  $ mirror diode, matched to Ndm2
Ndm2  dum   da    vss   vss  nmos_lvt nfin=4 l=40n  $ mirror load, matched to Ndm1
Cdum  dum   vss   {200f*cfac}                       $ holds dum through the short lock pulses

* switch drive
Nie   enb   en    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, inverts the static enable
Npie  enb   en    vdd   vdd  pmos_lvt nfin=1 l=20n  $ minimum, inverts the static enable
Nua1  ua    up    ux    vss  nmos_lvt nfin=3 l=20n  $ ua = nand(up, en), low when up is on
Nua2  ux    en    vss   vss  nmos_lvt nfin=3 l=20n  $ en side of the nand stack, as Nua1
Nua3  ua    up    vdd   vdd  pmos_lvt nfin=3 l=20n  $ nand pull-up on up, as Nua1
Nua4  ua    en    vdd   vdd  pmos_lvt nfin=3 l=20n  $ nand pull-up on en, as Nua1
Nub1  ub    upb   vss   vss  nmos_lvt nfin=3 l=20n  $ ub = nor(upb, enb), high when up is on
Nub2  ub    enb   vss   vss  nmos_lvt nfin=3 l=20n  $ nor pull-down on enb, as Nub1
Nub3  uy    upb   vdd   vdd  pmos_lvt nfin=3 l=20n  $ nor pull-up stack on upb, as Nub1
Nub4  ub    enb   uy    vdd  pmos_lvt nfin=3 l=20n  $ nor pull-up stack on enb, as Nub1
Nda1  da2   dn    dx    vss  nmos_lvt nfin=3 l=20n  $ da2 = nand(dn, en), low when dn is on
Nda2  dx    en    vss   vss  nmos_lvt nfin=3 l=20n  $ en side of the nand stack, as Nda1
Nda3  da2   dn    vdd   vdd  pmos_lvt nfin=3 l=20n  $ nand pull-up on dn, as Nda1
Nda4  da2   en    vdd   vdd  pmos_lvt nfin=3 l=20n  $ nand pull-up on en, as Nda1
Ndb1  db    dnb   vss   vss  nmos_lvt nfin=3 l=20n  $ db = nor(dnb, enb), high when dn is on
Ndb2  db    enb   vss   vss  nmos_lvt nfin=3 l=20n  $ nor pull-down on enb, as Ndb1
Ndb3  dy    dnb   vdd   vdd  pmos_lvt nfin=3 l=20n  $ nor pull-up stack on dnb, as Ndb1
Ndb4  db    enb   dy    vdd  pmos_lvt nfin=3 l=20n  $ nor pull-up stack on enb, as Ndb1

* steering transmission gates
Nuvn  sp    ub    vctrl vss  nmos_lvt nfin=16 l=20n $ up to vctrl, 0.5 k at mid-rail
Nuvp  sp    ua    vctrl vdd  pmos_lvt nfin=16 l=20n $ as Nuvn; carries the upper vctrl range
Nudn  sp    ua    dum   vss  nmos_lvt nfin=16 l=20n  $ up to dum
Nudp  sp    ub    dum   vdd  pmos_lvt nfin=16 l=20n $ as Nudn; carries the upper vctrl range
Ndvn  sn    db    vctrl vss  nmos_lvt nfin=16 l=20n  $ down to vctrl
Ndvp  sn    da2   vctrl vdd  pmos_lvt nfin=16 l=20n $ as Ndvn; carries the upper vctrl range
Nddn  sn    da2   dum   vss  nmos_lvt nfin=16 l=20n  $ down to dum
Nddp  sn    db    dum   vdd  pmos_lvt nfin=16 l=20n $ as Nddn; carries the upper vctrl range

* wire loads
Cw2   pd    vss  {0.15f*wire}
Cw3   s0n   vss  {0.15f*wire}
Cw4   s1n   vss  {0.15f*wire}
Cw5   s2p   vss  {0.15f*wire}
Cw6   nd    vss  {0.15f*wire}
Cw7   sn    vss  {0.15f*wire}
Cw8   sp    vss  {0.15f*wire}
Cw9   pbu   vss  {0.15f*wire}
Cw10  rsp   vss  {0.15f*wire}
Cw11  rsn   vss  {0.15f*wire}
Cw12  rep   vss  {0.15f*wire}
Cw13  at    vss  {0.15f*wire}
Cw14  aa    vss  {0.15f*wire}
Cw15  bt    vss  {0.15f*wire}
Cw16  ba    vss  {0.15f*wire}
Cw17  ct    vss  {0.15f*wire}
Cw18  ca    vss  {0.15f*wire}
Cw19  dt    vss  {0.15f*wire}
Cw20  da    vss  {0.15f*wire}
Cw21  dum   vss  {0.15f*wire}
Cw22  enb   vss  {0.15f*wire}
Cw23  ua    vss  {0.15f*wire}
Cw24  ub    vss  {0.15f*wire}
Cw25  ux    vss  {0.15f*wire}
Cw26  uy    vss  {0.15f*wire}
Cw27  da2   vss  {0.15f*wire}
Cw28  db    vss  {0.15f*wire}
Cw29  dx    vss  {0.15f*wire}
Cw30  dy    vss  {0.15f*wire}
.ends es_cp
