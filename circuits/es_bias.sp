* Self-biased current reference
.subckt es_bias en icp ipre vdd vss
.param rb=24k rstart=5meg

* core loop
Nx   g    x    vss  vss  nmos_lvt nfin=16 l=20n $ V_x = 0.24 V at 10 uA, weak inversion
Nf   pb   g    x    vss  nmos_lvt nfin=16 l=20n $ follower into R_b, low Vgs for headroom at ss
Rb   x    vss  {rb*rfac}                         $ sets I = V_x / R_b, same type as the filter R
Np0  pb   pb   vdd  vdd  pmos_lvt nfin=8 l=40n  $ mirror diode
Np1  g    pb   vdd  vdd  pmos_lvt nfin=8 l=40n  $ feeds Nx with the core current
Cg   g    vss  {50f*cfac}                        $ dominant pole of the Nx-Nf loop

* start-up
Rst  vdd  g    {rstart*rfac} $ lifts g out of the zero-current state, 0.1 uA into g

* enable
Nei  enb  en   vss  vss  nmos_lvt nfin=1 l=20n  $ minimum, inverts the static enable
Npei enb  en   vdd  vdd  pmos_lvt nfin=1 l=20n  $ minimum, inverts the static enable
Noff g    enb  vss  vss  nmos_lvt nfin=2 l=20n  $ holds g low when off
Npof pb   en   vdd  vdd  pmos_lvt nfin=2 l=20n  $ parks the mirror gates at vdd when off

* outputs
Npc  icp  pb   vdd  vdd  pmos_lvt nfin=16 l=40n $ 2x the core current, 20 uA to the pump
Npp  ipre pb   vdd  vdd  pmos_lvt nfin=16 l=40n $ 2x the core current, 20 uA to the filter

* wire loads
Cw1  g    vss  {0.15f*wire}
Cw2  x    vss  {0.15f*wire}
Cw3  pb   vss  {0.15f*wire}
Cw4  enb  vss  {0.15f*wire}
.ends es_bias
