* es_pfd: tri-state phase-frequency detector
* up rises on a ref edge, dn on an fb edge; both clear together through the reset delay; rst = 1 holds
* both low. upb and dnb are the complements for the steering pump, delay-matched to up and dn.
.subckt es_pfd ref fb rst up upb dn dnb vdd vss

* ref side: ua armed while ref is low, ya falls on the ref edge
Nua1  ua1   rs    vdd   vdd  pmos_lvt nfin=2 l=20n
Nua2  ua    ref   ua1   vdd  pmos_lvt nfin=2 l=20n
Nua3  ua    rs    vss   vss  nmos_lvt nfin=2 l=20n  $ clears the arm
Nuak  ua    ya    vdd   vdd  pmos_lvt nfin=1 l=40n  $ keeper while fired, weak against Nua3
Nuy1  ya    ua    vdd   vdd  pmos_lvt nfin=2 l=20n
Nuy2  ya    ua    uyx   vss  nmos_lvt nfin=2 l=20n
Nuy3  uyx   ref   vss   vss  nmos_lvt nfin=2 l=20n
Nuyk1 ya    up    vdd   vdd  pmos_lvt nfin=1 l=40n  $ keeper, weak
Nuyk2 ya    up    vss   vss  nmos_lvt nfin=1 l=40n  $ keeper, weak
Nuo1  up    ya    vdd   vdd  pmos_lvt nfin=3 l=20n  $ drives the pump gates and the reset gate
Nuo2  up    ya    vss   vss  nmos_lvt nfin=2 l=20n
Nutn  ya    vdd   upb   vss  nmos_lvt nfin=2 l=20n  $ pass gate, matches the inverter delay
Nutp  ya    vss   upb   vdd  pmos_lvt nfin=2 l=20n

* fb side
Nda1  da1   rs    vdd   vdd  pmos_lvt nfin=2 l=20n
Nda2  da    fb    da1   vdd  pmos_lvt nfin=2 l=20n
Nda3  da    rs    vss   vss  nmos_lvt nfin=2 l=20n
Ndak  da    yd    vdd   vdd  pmos_lvt nfin=1 l=40n
Ndy1  yd    da    vdd   vdd  pmos_lvt nfin=2 l=20n
Ndy2  yd    da    dyx   vss  nmos_lvt nfin=2 l=20n
Ndy3  dyx   fb    vss   vss  nmos_lvt nfin=2 l=20n
Ndyk1 yd    dn    vdd   vdd  pmos_lvt nfin=1 l=40n
Ndyk2 yd    dn    vss   vss  nmos_lvt nfin=1 l=40n
Ndo1  dn    yd    vdd   vdd  pmos_lvt nfin=3 l=20n
Ndo2  dn    yd    vss   vss  nmos_lvt nfin=2 l=20n
Ndtn  yd    vdd   dnb   vss  nmos_lvt nfin=2 l=20n
Ndtp  yd    vss   dnb   vdd  pmos_lvt nfin=2 l=20n

* reset: and(up, dn) through the delay, or rst
Nr1   r1    up    rx    vss  nmos_lvt nfin=2 l=20n  $ r1 = nand(up, dn)
Nr2   rx    dn    vss   vss  nmos_lvt nfin=2 l=20n
Nr3   r1    up    vdd   vdd  pmos_lvt nfin=1 l=20n
Nr4   r1    dn    vdd   vdd  pmos_lvt nfin=1 l=20n
Nr5   r2    r1    vdd   vdd  pmos_lvt nfin=1 l=40n  $ delay stage
Nr6   r2    r1    vss   vss  nmos_lvt nfin=1 l=40n
Nr7   r3    r2    vdd   vdd  pmos_lvt nfin=1 l=40n  $ delay stage
Nr8   r3    r2    vss   vss  nmos_lvt nfin=1 l=40n
Nr9   r4    r3    vdd   vdd  pmos_lvt nfin=1 l=40n  $ delay stage
Nr10  r4    r3    vss   vss  nmos_lvt nfin=1 l=40n
Nr11  r5y   r4    vdd   vdd  pmos_lvt nfin=2 l=20n  $ r5 = nor(r4, rst)
Nr12  r5    rst   r5y   vdd  pmos_lvt nfin=2 l=20n
Nr13  r5    r4    vss   vss  nmos_lvt nfin=1 l=20n
Nr14  r5    rst   vss   vss  nmos_lvt nfin=1 l=20n
Nr15  rs    r5    vdd   vdd  pmos_lvt nfin=2 l=20n  $ drives both arm nodes
Nr16  rs    r5    vss   vss  nmos_lvt nfin=2 l=20n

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
Cw11  r2    vss  {0.15f*wire}
Cw12  r3    vss  {0.15f*wire}
Cw13  r4    vss  {0.15f*wire}
Cw14  r5    vss  {0.15f*wire}
Cw15  r5y   vss  {0.15f*wire}
Cw16  rs    vss  {0.15f*wire}
.ends es_pfd
