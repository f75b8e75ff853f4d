* Phase-frequency detector
.subckt es_pfd ref fb rst up upb dn dnb vdd vss

* ref side
Nua1  ua1   rs    vdd   vdd  pmos_lvt nfin=2 l=20n  $ arms ua in ref's low half-period
Nua2  ua    ref   ua1   vdd  pmos_lvt nfin=2 l=20n  $ ref gate of the arming stack, as Nua1
Nua3  ua    rs    vss   vss  nmos_lvt nfin=2 l=20n  $ clears the arm
Nuak  ua    ya    vdd   vdd  pmos_lvt nfin=1 l=40n  $ keeper while fired, weak against Nua3
Nuy1  ya    ua    vdd   vdd  pmos_lvt nfin=2 l=20n  $ restores ya on clear, beats keeper Nuyk2
Nuy2  ya    ua    uyx   vss  nmos_lvt nfin=2 l=20n  $ with Nuy3, beats keeper Nuyk1 on fire
Nuy3  uyx   ref   vss   vss  nmos_lvt nfin=2 l=20n  $ ref side of the firing stack, as Nuy2
Nuyk1 ya    up    vdd   vdd  pmos_lvt nfin=1 l=40n  $ keeper, weak
Nuyk2 ya    up    vss   vss  nmos_lvt nfin=1 l=40n  $ keeper, weak
Nuo1  up    ya    vdd   vdd  pmos_lvt nfin=3 l=20n  $ drives the pump gates and the reset gate
Nuo2  up    ya    vss   vss  nmos_lvt nfin=2 l=20n  $ up falls only at reset, 2 fins
Nutn  ya    vdd   upb   vss  nmos_lvt nfin=2 l=20n  $ pass gate, matches the inverter delay
Nutp  ya    vss   upb   vdd  pmos_lvt nfin=2 l=20n  $ PMOS half of the pass gate, as Nutn

* fb side
Nda1  da1   rs    vdd   vdd  pmos_lvt nfin=2 l=20n  $ matched to Nua1
Nda2  da    fb    da1   vdd  pmos_lvt nfin=2 l=20n  $ matched to Nua2
Nda3  da    rs    vss   vss  nmos_lvt nfin=2 l=20n  $ matched to Nua3
Ndak  da    yd    vdd   vdd  pmos_lvt nfin=1 l=40n  $ matched to Nuak
Ndy1  yd    da    vdd   vdd  pmos_lvt nfin=2 l=20n  $ matched to Nuy1
Ndy2  yd    da    dyx   vss  nmos_lvt nfin=2 l=20n  $ matched to Nuy2
Ndy3  dyx   fb    vss   vss  nmos_lvt nfin=2 l=20n  $ matched to Nuy3
Ndyk1 yd    dn    vdd   vdd  pmos_lvt nfin=1 l=40n  $ matched to Nuyk1
Ndyk2 yd    dn    vss   vss  nmos_lvt nfin=1 l=40n  $ matched to Nuyk2
Ndo1  dn    yd    vdd   vdd  pmos_lvt nfin=3 l=20n  $ matched to Nuo1
Ndo2  dn    yd    vss   vss  nmos_lvt nfin=2 l=20n  $ matched to Nuo2
Ndtn  yd    vdd   dnb   vss  nmos_lvt nfin=2 l=20n  $ matched to Nutn
Ndtp  yd    vss   dnb   vdd  pmos_lvt nfin=2 l=20n  $ matched to Nutp

* reset delay
Nr1   r1    up    rx    vss  nmos_lvt nfin=2 l=20n  $ r1 = nand(up, dn)
Nr2   rx    dn    vss   vss  nmos_lvt nfin=2 l=20n  $ dn side of the nand stack, as Nr1
Nr3   r1    up    vdd   vdd  pmos_lvt nfin=1 l=20n  $ minimum, r1 rises only to end reset
Nr4   r1    dn    vdd   vdd  pmos_lvt nfin=1 l=20n  $ minimum, r1 rises only to end reset
Nr5   r4    r1    vdd   vdd  pmos_lvt nfin=1 l=20n  $ and, the overlap comes from the whole chain
Nr6   r4    r1    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, r4 falls only to end reset
Nr7   r5y   r4    vdd   vdd  pmos_lvt nfin=2 l=20n  $ r5 = nor(r4, rst)
Nr8   r5    rst   r5y   vdd  pmos_lvt nfin=2 l=20n  $ series with Nr7, x2 of Nr9
Nr9   r5    r4    vss   vss  nmos_lvt nfin=1 l=20n  $ minimum; the chain sets the overlap
Nr10  r5    rst   vss   vss  nmos_lvt nfin=1 l=20n  $ minimum, rst only holds the reset
Nr11  rs    r5    vdd   vdd  pmos_lvt nfin=2 l=20n  $ drives both arm nodes
Nr12  rs    r5    vss   vss  nmos_lvt nfin=2 l=20n  $ as Nr11, rs drives four 2-fin gates

* wire loads
Cw1   ua1   vss  {0.15f*wire}
Cw2   ua    vss  {0.15f*wire}
Cw3   ya    vss  {0.15f*wire}
Cw4   uyx   vss  {0.15f*wire}
Cw5   da1   vss  {0.15f*wire}
Cw6   da    vss  {0.15f*wire}
Cw7   yd    vss  {0.15f*wire}
Cw8   dyx   vss  {0.15f*wire}
Cw9   r1    vss  {0.15f*wire}
Cw10  rx    vss  {0.15f*wire}
Cw11  r4    vss  {0.15f*wire}
Cw12  r5    vss  {0.15f*wire}
Cw13  r5y   vss  {0.15f*wire}
Cw14  rs    vss  {0.15f*wire}
.ends es_pfd
