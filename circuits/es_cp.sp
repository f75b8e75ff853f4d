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
Nnd   nd    nd    vss   vss  nmos_lvt nfin=11 l=40n $ down-source diode; 11, not 8, for the trim's codes 1 to 6
Ndn   sn    nd    vss   vss  nmos_lvt nfin=32 l=40n $ 32/11 x, 2.3 uA a fin at code 7 for 0.1 V headroom
Nup   sp    pbu   vdd   vdd  pmos_lvt nfin=40 l=40n $ 1.9 uA a fin at code 7, gate set by the replica amplifier

* replica leg
Nrp   rsp   pbu   vdd   vdd  pmos_lvt nfin=10 l=40n $ 1/4 of Nup for the replica
Nrpp  rep   vss   rsp   vdd  pmos_lvt nfin=4 l=20n  $ on-switch copy
Nrpn  rep   vdd   rsp   vss  nmos_lvt nfin=4 l=20n  $ on-switch copy
Nrnn  rep   vdd   rsn   vss  nmos_lvt nfin=4 l=20n  $ on-switch copy
Nrnp  rep   vss   rsn   vdd  pmos_lvt nfin=4 l=20n  $ on-switch copy
Nrn   rsn   nd    vss   vss  nmos_lvt nfin=8 l=40n  $ 1/4 of Ndn for the replica

* replica amplifier
* Each input and mirror device is a self-cascode: a long lower device under a wide 20 nm upper one
* on the same gate, which holds the lower drain still and takes out the systematic offset of the
* unequal mirror drain voltages (aa or ba against pbu).
Nat   at    icp   vss   vss  nmos_lvt nfin=4 l=40n  $ 6.7 uA tail
Na1   ax1   rep   at    vss  nmos_lvt nfin=4 l=80n  $ NMOS half on rep, long lower device, matched to Na2
Na1k  aa    rep   ax1   vss  nmos_lvt nfin=12 l=20n $ 3 x wide upper device, holds ax1
Na2   ax2   vctrl at    vss  nmos_lvt nfin=4 l=80n  $ NMOS half on vctrl, matched to Na1
Na2k  pbu   vctrl ax2   vss  nmos_lvt nfin=12 l=20n $ as Na1k
Nam1  ay1   aa    vdd   vdd  pmos_lvt nfin=4 l=80n  $ long mirror diode, matched to Nam2
Nam1k aa    aa    ay1   vdd  pmos_lvt nfin=12 l=20n $ 3 x wide upper device, holds ay1
Nam2  ay2   aa    vdd   vdd  pmos_lvt nfin=4 l=80n  $ long load for gain, matched to Nam1
Nam2k pbu   aa    ay2   vdd  pmos_lvt nfin=12 l=20n $ as Nam1k; ay2 follows ay1, not pbu
Nbt   bt    pd    vdd   vdd  pmos_lvt nfin=4 l=40n  $ 4 to 6.7 uA tail, follows the code
Nb1   bx1   rep   bt    vdd  pmos_lvt nfin=4 l=80n  $ PMOS half on rep, long lower device, matched to Nb2
Nb1k  ba    rep   bx1   vdd  pmos_lvt nfin=12 l=20n $ 3 x wide upper device, holds bx1
Nb2   bx2   vctrl bt    vdd  pmos_lvt nfin=4 l=80n  $ PMOS half on vctrl, matched to Nb1
Nb2k  pbu   vctrl bx2   vdd  pmos_lvt nfin=12 l=20n $ as Nb1k
Nbm1  by1   ba    vss   vss  nmos_lvt nfin=4 l=80n  $ long mirror diode, matched to Nbm2
Nbm1k ba    ba    by1   vss  nmos_lvt nfin=12 l=20n $ 3 x wide upper device, holds by1
Nbm2  by2   ba    vss   vss  nmos_lvt nfin=4 l=80n  $ long load for gain, matched to Nbm1
Nbm2k pbu   ba    by2   vss  nmos_lvt nfin=12 l=20n $ as Nbm1k; by2 follows by1, not pbu
Cpbu  pbu   vdd   {1p*cfac}                         $ dominant pole of the replica loop

* dummy follower
* Self-cascodes as in the replica amplifier: the unequal drain voltages of the two sides (ca or da
* against dum) gave 1 to 2 mV of systematic offset at 20 nm. The tails are twice the replica's: the
* idle pump's net current into dum (tens of nA) sees half the output resistance, and dum settles faster.
Nct   ct    icp   vss   vss  nmos_lvt nfin=8 l=40n  $ 13 uA tail
Nc1   cx1   vctrl ct    vss  nmos_lvt nfin=8 l=80n  $ NMOS half on vctrl, long lower device, matched to Nc2
Nc1k  ca    vctrl cx1   vss  nmos_lvt nfin=24 l=20n $ 3 x wide upper device, holds cx1
Nc2   cx2   dum   ct    vss  nmos_lvt nfin=8 l=80n  $ NMOS half on dum, matched to Nc1
Nc2k  dum   dum   cx2   vss  nmos_lvt nfin=24 l=20n $ as Nc1k
Ncm1  cy1   ca    vdd   vdd  pmos_lvt nfin=8 l=80n  $ mirror diode, long lower device, matched to Ncm2
Ncm1k ca    ca    cy1   vdd  pmos_lvt nfin=24 l=20n $ 3 x wide upper device, holds cy1
Ncm2  cy2   ca    vdd   vdd  pmos_lvt nfin=8 l=80n  $ mirror load, matched to Ncm1
Ncm2k dum   ca    cy2   vdd  pmos_lvt nfin=24 l=20n $ as Ncm1k; cy2 follows cy1, not dum
Ndt   dt    pd    vdd   vdd  pmos_lvt nfin=8 l=40n  $ 8 to 13 uA tail, follows the code
Nd1   dx1   vctrl dt    vdd  pmos_lvt nfin=8 l=80n  $ PMOS half on vctrl, long lower device, matched to Nd2
Nd1k  da    vctrl dx1   vdd  pmos_lvt nfin=24 l=20n $ 3 x wide upper device, holds dx1
Nd2   dx2   dum   dt    vdd  pmos_lvt nfin=8 l=80n  $ PMOS half on dum, matched to Nd1
Nd2k  dum   dum   dx2   vdd  pmos_lvt nfin=24 l=20n $ as Nd1k
Ndm1  dy1   da    vss   vss  nmos_lvt nfin=8 l=80n  $ mirror diode, long lower device, matched to Ndm2
Ndm1k da    da    dy1   vss  nmos_lvt nfin=24 l=20n $ 3 x wide upper device, holds dy1
Ndm2  dy2   da    vss   vss  nmos_lvt nfin=8 l=80n  $ mirror load, matched to Ndm1
Ndm2k dum   da    dy2   vss  nmos_lvt nfin=24 l=20n $ as Ndm1k; dy2 follows dy1, not dum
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
Cw31  ax1   vss  {0.15f*wire}
Cw32  ax2   vss  {0.15f*wire}
Cw33  ay1   vss  {0.15f*wire}
Cw34  ay2   vss  {0.15f*wire}
Cw35  bx1   vss  {0.15f*wire}
Cw36  bx2   vss  {0.15f*wire}
Cw37  by1   vss  {0.15f*wire}
Cw38  by2   vss  {0.15f*wire}
Cw39  cx1   vss  {0.15f*wire}
Cw40  cx2   vss  {0.15f*wire}
Cw41  cy1   vss  {0.15f*wire}
Cw42  cy2   vss  {0.15f*wire}
Cw43  dx1   vss  {0.15f*wire}
Cw44  dx2   vss  {0.15f*wire}
Cw45  dy1   vss  {0.15f*wire}
Cw46  dy2   vss  {0.15f*wire}
.ends es_cp
