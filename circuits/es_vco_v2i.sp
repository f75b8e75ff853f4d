* Ring tuning current
.subckt es_vco_v2i vctrl vbp vdd vss
.param r_tune=18.4k r_centre=10.3k r_mid=10k r_tail=10k

* The diode, and so each ring load, carries four times (vdd - vctrl) / r_tune plus (vdd / 2) / r_centre. The fixed
* part holds the loads at 140 to 300 uA, where the ring's frequency is nearly linear in their current. Both parts
* scale with vdd / R, which follows the ring's linear region over the corners. The copies sit at vbp, some 0.15 V
* below the legs, and give about 5 % less than their legs, so r_tune and r_centre are set 8 and 4 % low.

* mid-supply reference
Rm1   vdd   vm    {r_mid*rfac}                        $ vdd / 2 for the centre leg; low, so vm starts at once
Rm2   vm    vss   {r_mid*rfac}                        $ matched to Rm1

* amplifier bias
Rt    vdd   nb    {r_tail*rfac}                       $ 40 uA: both amplifiers leave saturation in 0.4 ns at ss
Ntd   nb    nb    vss   vss  nmos_lvt nfin=4 l=40n    $ tail diode
Ntc   pbx   nb    vss   vss  nmos_lvt nfin=4 l=40n    $ copy into the PMOS tail diode
Ntpd  pbx   pbx   vdd   vdd  pmos_lvt nfin=4 l=40n    $ PMOS tail diode

* tuning leg
Rta   vdd   xa    {r_tune*rfac}                       $ (vdd - vctrl) / r_tune, 19 uA at V_mid
Nsa   xa    ga    vss   vss  nmos_lvt nfin=16 l=80n   $ sinks the leg current; long for the copy's match
Nca   vbp   ga    vss   vss  nmos_lvt nfin=64 l=80n   $ four times Nsa into the diode
Nat   ta    nb    vss   vss  nmos_lvt nfin=4 l=40n    $ NMOS half tail
Na1   aa    xa    ta    vss  nmos_lvt nfin=4 l=40n    $ NMOS half on xa, for vctrl above V_mid
Na2   ga    vctrl ta    vss  nmos_lvt nfin=4 l=40n    $ NMOS half on vctrl, matched to Na1
Nam1  aa    aa    vdd   vdd  pmos_lvt nfin=4 l=40n    $ mirror diode
Nam2  ga    aa    vdd   vdd  pmos_lvt nfin=4 l=40n    $ mirror output
Nbt   tb    pbx   vdd   vdd  pmos_lvt nfin=4 l=40n    $ PMOS half tail
Nb1   ba    xa    tb    vdd  pmos_lvt nfin=4 l=40n    $ PMOS half on xa, for vctrl below V_mid
Nb2   ga    vctrl tb    vdd  pmos_lvt nfin=4 l=40n    $ PMOS half on vctrl, matched to Nb1
Nbm1  ba    ba    vss   vss  nmos_lvt nfin=4 l=40n    $ mirror diode
Nbm2  ga    ba    vss   vss  nmos_lvt nfin=4 l=40n    $ mirror output
Cga   ga    vss   {50f*cfac}                          $ dominant pole: settles in 0.3 ns, no overshoot at tt

* centre leg
Rtc   vdd   xc    {r_centre*rfac}                     $ (vdd / 2) / r_centre, 34 uA
Nsc   xc    gc    vss   vss  nmos_lvt nfin=48 l=80n   $ sinks the leg current, as Nsa
Ncc   vbp   gc    vss   vss  nmos_lvt nfin=192 l=80n  $ four times Nsc into the diode
Nct   tc    nb    vss   vss  nmos_lvt nfin=4 l=40n    $ NMOS half tail
Nc1   ca    xc    tc    vss  nmos_lvt nfin=4 l=40n    $ NMOS half on xc
Nc2   gc    vm    tc    vss  nmos_lvt nfin=4 l=40n    $ NMOS half on vm, matched to Nc1
Ncm1  ca    ca    vdd   vdd  pmos_lvt nfin=4 l=40n    $ mirror diode
Ncm2  gc    ca    vdd   vdd  pmos_lvt nfin=4 l=40n    $ mirror output
Ndt   td    pbx   vdd   vdd  pmos_lvt nfin=4 l=40n    $ PMOS half tail
Nd1   da    xc    td    vdd  pmos_lvt nfin=4 l=40n    $ PMOS half on xc
Nd2   gc    vm    td    vdd  pmos_lvt nfin=4 l=40n    $ PMOS half on vm, matched to Nd1
Ndm1  da    da    vss   vss  nmos_lvt nfin=4 l=40n    $ mirror diode
Ndm2  gc    da    vss   vss  nmos_lvt nfin=4 l=40n    $ mirror output
Cgc   gc    vss   {50f*cfac}                          $ dominant pole, as Cga

* load diode
* Full size, not a scaled replica: a quarter-size diode let the ring's swing on vbp raise the loads' mean current
* and compress the tuning.
Npd   vbp   vbp   spd   vdd  pmos_lvt nfin=64 l=60n   $ one ring load
Rpd   vdd   spd   {600*rfac}                          $ the loads' degeneration

* wire loads
Cw1   vm    vss   {0.15f*wire}
Cw2   nb    vss   {0.15f*wire}
Cw3   pbx   vss   {0.15f*wire}
Cw4   xa    vss   {0.15f*wire}
Cw5   ta    vss   {0.15f*wire}
Cw6   aa    vss   {0.15f*wire}
Cw7   tb    vss   {0.15f*wire}
Cw8   ba    vss   {0.15f*wire}
Cw9   xc    vss   {0.15f*wire}
Cw10  tc    vss   {0.15f*wire}
Cw11  ca    vss   {0.15f*wire}
Cw12  td    vss   {0.15f*wire}
Cw13  da    vss   {0.15f*wire}
Cw14  spd   vss   {0.15f*wire}
Cw15  ga    vss   {0.15f*wire}
Cw16  gc    vss   {0.15f*wire}
.ends es_vco_v2i
