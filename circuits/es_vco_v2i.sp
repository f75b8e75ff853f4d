* Ring tuning current
.subckt es_vco_v2i vctrl vbp vbf vdd vss
.param r_tune=700 r_centre=10.1k r_mid=10k r_tail=10k r_filter=1meg c_filter=4p

* Each ring load is two devices. Its tuned part, a quarter of the tuning diode's current (vdd - vctrl) over r_tune
* and the triode below, comes through vbp. Its fixed part, a copy of 4 (vdd / 2) / r_centre, comes through vbf,
* which is filtered far below the loop's bandwidth, so that the six loads share only the tuning leg's noise. Both
* parts scale with vdd / R, which follows the ring's linear region over the corners. The loads carry 129 to 320 uA
* over the corners' lock windows.
* The ring's pull-up also has parts that R does not set (its composite loads and skewed pairs), which are strongest
* with fast devices, so a tuned current from a resistor alone gives the fast corners the narrowest band spans and
* lets them fall below the band step when R is high. A PMOS in triode in series with r_tune carries about a third
* of the leg's drop at tt, so the tuned current follows the devices: band spans at fast devices with R 20 % high
* grow 1.44 times, at slow devices, -40 C 1.14 times, which keeps the pump trim within codes 1 to 6.

* mid-supply reference
Rm1   vdd   vm    {r_mid*rfac}                        $ vdd / 2 for the centre leg; low, so vm starts at once
Rm2   vm    vss   {r_mid*rfac}                        $ matched to Rm1

* amplifier bias
Rt    vdd   nb    {r_tail*rfac}                       $ 29.7 uA at tt, 22.4 uA at ss 125 C
Ntd   nb    nb    vss   vss  nmos_lvt nfin=4 l=40n    $ tail diode
Ntc   pbx   nb    vss   vss  nmos_lvt nfin=4 l=40n    $ copy into the PMOS tail diode
Ntpd  pbx   pbx   vdd   vdd  pmos_lvt nfin=4 l=40n    $ PMOS tail diode

* tuning leg
* The leg and its copy are 1:1 at four loads' scale, so the sinks reach each load with a gain of a quarter.
Npt   pt    vss   vdd   vdd  pmos_lvt nfin=40 l=80n   $ triode, 131 mV at V_mid, tt; long for its flicker noise
Rta   pt    xa    {r_tune*rfac}                       $ (vdd - vctrl) / (r_tune + triode), 323 uA at V_mid
Nsa   xa    ga    ssa   vss  nmos_lvt nfin=288 l=80n  $ sinks the leg current, up to 630 uA; long for the copy's match
Rsa   ssa   vss   {133*rfac}                          $ degeneration, for the sink's noise
Nca   vbp   ga    sca   vss  nmos_lvt nfin=288 l=80n  $ 1:1 copy into the tuning diode
Rca   sca   vss   {133*rfac}                          $ matched to Rsa; leaves Nca saturated at V_lo, ss
Nat   ta    nb    vss   vss  nmos_lvt nfin=16 l=40n   $ NMOS half tail
Na1   aa    xa    ta    vss  nmos_lvt nfin=16 l=40n   $ NMOS half on xa, for vctrl above V_mid; 16 fins for noise
Na2   ga    vctrl ta    vss  nmos_lvt nfin=16 l=40n   $ NMOS half on vctrl, matched to Na1
Nam1  aa    aa    vdd   vdd  pmos_lvt nfin=16 l=40n   $ mirror diode
Nam2  ga    aa    vdd   vdd  pmos_lvt nfin=16 l=40n   $ mirror output
Nbt   tb    pbx   vdd   vdd  pmos_lvt nfin=16 l=40n   $ PMOS half tail
Nb1   ba    xa    tb    vdd  pmos_lvt nfin=16 l=40n   $ PMOS half on xa, for vctrl below V_mid
Nb2   ga    vctrl tb    vdd  pmos_lvt nfin=16 l=40n   $ PMOS half on vctrl, matched to Nb1
Nbm1  ba    ba    vss   vss  nmos_lvt nfin=16 l=40n   $ mirror diode
Nbm2  ga    ba    vss   vss  nmos_lvt nfin=16 l=40n   $ mirror output
Cga   ga    vss   {50f*cfac}                          $ dominant pole: vctrl to the loads flat to 1 GHz

* tuning diode
Npd   vbp   vbp   spd   vdd  pmos_lvt nfin=136 l=60n  $ four tuned loads: their shared noise halves
Rpd   vdd   spd   {140*rfac}                          $ a quarter of the tuned loads' degeneration

* centre leg
* Its noise reaches the loads only through the filter below.
Rtc   vdd   xc    {r_centre*rfac}                     $ (vdd / 2) / r_centre, 35 uA; sets the band ends at 125 C
Nsc   xc    gc    vss   vss  nmos_lvt nfin=48 l=80n   $ sinks the leg current, as Nsa
Ncc   vbf0  gc    vss   vss  nmos_lvt nfin=192 l=80n  $ four times Nsc into the fixed diode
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

* fixed diode and filter
* The filter's pole lies at 40 kHz. A gate node under 4 pF can't settle in the band runs, which start from 0 V, nor
* within the 0.2 us before the band search: until the start-up timer runs out, Nw1 ties vbf to the fixed diode, Cf
* is left off vbf and a replica charges it, so that closing Nwc moves vbf by under 1 mV. The timer runs out after
* 0.12 us at ff and 0.29 us at ss, so transient runs from 0 V shorter than that see the filter open throughout.
* Nwf keeps Rf off the diode until then: while Cf charged, Rf's current pulled the fixed part by up to 0.3 % and the
* ring drifted over the first tens of ns.
Npf   vbf0  vbf0  spf   vdd  pmos_lvt nfin=40 l=60n   $ one fixed load
Rpf   vdd   spf   {960*rfac}                          $ the fixed loads' degeneration
Nwf   vbf0  run   rfx   vss  nmos_lvt nfin=8 l=20n    $ joins the filter to the diode once the timer has run out
Rf    rfx   vcf   {r_filter*rfac}                     $ the loads' gate leakage moves vbf 0.25 mV at tt, 0.6 mV at ss
Cf    vcf   vdd   {c_filter*cfac}                     $ to vdd, so that vbf follows the loads' sources
Nwc   vcf   run   vbf   vss  nmos_lvt nfin=96 l=20n   $ closes the filter; wide, since its channel noise is not filtered
Nw1   vbf0  st    vbf   vss  nmos_lvt nfin=8 l=20n    $ ties vbf to the diode at start-up

* filter precharge
Ncr   vbr   gc    vss   vss  nmos_lvt nfin=192 l=80n  $ as Ncc
Npr   vbr   vbr   spr   vdd  pmos_lvt nfin=40 l=60n   $ as Npf
Rpr   vdd   spr   {960*rfac}                          $ as Rpf
Nwr   vbr   st    vcf   vss  nmos_lvt nfin=8 l=20n    $ charges Cf at start-up, within 0.1 us

* start-up timer
Rpor  vdd   pr    {3meg*rfac}                         $ 0.2 us to the inverter's threshold at tt
Cpor  pr    vss   {100f*cfac}                         $ starts at 0 V with the supply
Nstp  st    pr    vdd   vdd  pmos_lvt nfin=1 l=80n    $ long: little current while pr passes the threshold
Nstn  st    pr    vss   vss  nmos_lvt nfin=1 l=80n    $ long, as Nstp
Cst   st    vdd   {5f*cfac}                           $ st rises with the supply, so run never pulses
Nrnp  run   st    vdd   vdd  pmos_lvt nfin=1 l=20n    $ sharpens the timer's edge
Nrnn  run   st    vss   vss  nmos_lvt nfin=1 l=20n    $ sharpens the timer's edge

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
Cw17  ssa   vss   {0.15f*wire}
Cw18  sca   vss   {0.15f*wire}
Cw19  vbf0  vss   {0.15f*wire}
Cw20  spf   vss   {0.15f*wire}
Cw21  vcf   vss   {0.15f*wire}
Cw22  vbr   vss   {0.15f*wire}
Cw23  spr   vss   {0.15f*wire}
Cw24  pr    vss   {0.15f*wire}
Cw25  st    vss   {0.15f*wire}
Cw26  run   vss   {0.15f*wire}
Cw27  rfx   vss   {0.15f*wire}
.ends es_vco_v2i
