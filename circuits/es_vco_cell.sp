* Ring oscillator delay cell
.subckt es_vco_cell in1p in1n in2p in2n outp outn vbp vbf f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss
.param r_ind=4.5k r_fix=960 r_tun=560

* input pair
* Core devices are 53 nm long, above minimum, for flicker noise. That length sets the band 15 rate.
Nin1p outn in1p vss vss nmos_lvt nfin=64 l=53n $ sets the stage delay; gm1 well above gm2
Nin1n outp in1n vss vss nmos_lvt nfin=64 l=53n $ sets the stage delay; gm1 well above gm2

* negative-skewed pair
Nin2p outn in2p vdd vdd pmos_lvt nfin=4 l=53n $ early pull-up; the in2 loop is even and latches if gm2 nears gm1
Nin2n outp in2n vdd vdd pmos_lvt nfin=4 l=53n $ early pull-up; the in2 loop is even and latches if gm2 nears gm1

* tuning loads
* es_vco_v2i sets each load's fixed part through vbf and its tuned part through vbp, 129 to 320 uA in all over the
* corners' lock windows, where the ring's frequency is nearly linear in the load current. The split, 40 and 34
* fins, follows the two parts at the window's centre (122 and 78 uA at tt).
Nlfp outn vbf slfp vdd pmos_lvt nfin=40 l=60n $ fixed part, copy of the fixed diode in es_vco_v2i
Nlfn outp vbf slfn vdd pmos_lvt nfin=40 l=60n $ fixed part, copy of the fixed diode in es_vco_v2i
Rlfp vdd slfp {r_fix*rfac} $ degeneration, 600 ohm x 64 / 40
Rlfn vdd slfn {r_fix*rfac} $ degeneration, 600 ohm x 64 / 40
Nltp outn vbp sltp vdd pmos_lvt nfin=34 l=60n $ tuned part, a quarter of the tuning diode in es_vco_v2i
Nltn outp vbp sltn vdd pmos_lvt nfin=34 l=60n $ tuned part, a quarter of the tuning diode in es_vco_v2i
Rltp vdd sltp {r_tun*rfac} $ degeneration; low, so that vbp leaves the v2i's copy saturated at V_lo
Rltn vdd sltn {r_tun*rfac} $ degeneration; low, so that vbp leaves the v2i's copy saturated at V_lo

* composite inductive load
Nindp vdd gindp outn vss nmos_lvt nfin=5 l=53n $ holds the CM at the least load current (vctrl at vdd)
Nindn vdd gindn outp vss nmos_lvt nfin=5 l=53n $ holds the CM at the least load current (vctrl at vdd)
Rindp vdd gindp {r_ind*rfac} $ above 1/gm, so the load is inductive at the ring rate
Rindn vdd gindn {r_ind*rfac} $ above 1/gm, so the load is inductive at the ring rate

* regeneration
Nxp outn outp vss vss nmos_lvt nfin=8 l=53n $ regeneration for swing
Nxn outp outn vss vss nmos_lvt nfin=8 l=53n $ regeneration for swing

* fixed load
* Tied straight to vdd, a fin counts about twice as much as a band fin behind its decoder's minimum driver.
Nf0p outn vdd outn vss nmos_lvt nfin=78 l=20n $ slows every band into the coverage window
Nf0n outp vdd outp vss nmos_lvt nfin=78 l=20n $ slows every band into the coverage window

* band fins
* Each group is sized for a band step of about 4 % (geometric sizes). A fin is a gate capacitor whose
* channel forms only while fk is high.
Nf1p outn f1 outn vss nmos_lvt nfin=30 l=20n $ band 15 only; under 4 %: top steps reach 5.5 % at ff, R high
Nf1n outp f1 outp vss nmos_lvt nfin=30 l=20n $ band 15 only; under 4 %: top steps reach 5.5 % at ff, R high
Nf2p outn f2 outn vss nmos_lvt nfin=34 l=20n $ group 2, sized for a 4 % band step
Nf2n outp f2 outp vss nmos_lvt nfin=34 l=20n $ group 2, sized for a 4 % band step
Nf3p outn f3 outn vss nmos_lvt nfin=34 l=20n $ group 3, sized for a 4 % band step
Nf3n outp f3 outp vss nmos_lvt nfin=34 l=20n $ group 3, sized for a 4 % band step
Nf4p outn f4 outn vss nmos_lvt nfin=38 l=20n $ group 4, sized for a 4 % band step
Nf4n outp f4 outp vss nmos_lvt nfin=38 l=20n $ group 4, sized for a 4 % band step
Nf5p outn f5 outn vss nmos_lvt nfin=40 l=20n $ group 5, sized for a 4 % band step
Nf5n outp f5 outp vss nmos_lvt nfin=40 l=20n $ group 5, sized for a 4 % band step
Nf6p outn f6 outn vss nmos_lvt nfin=44 l=20n $ group 6, sized for a 4 % band step
Nf6n outp f6 outp vss nmos_lvt nfin=44 l=20n $ group 6, sized for a 4 % band step
Nf7p outn f7 outn vss nmos_lvt nfin=46 l=20n $ group 7, sized for a 4 % band step
Nf7n outp f7 outp vss nmos_lvt nfin=46 l=20n $ group 7, sized for a 4 % band step
Nf8p outn f8 outn vss nmos_lvt nfin=47 l=20n $ group 8, sized for a 4 % band step
Nf8n outp f8 outp vss nmos_lvt nfin=47 l=20n $ group 8, sized for a 4 % band step
Nf9p outn f9 outn vss nmos_lvt nfin=48 l=20n $ group 9, sized for a 4 % band step
Nf9n outp f9 outp vss nmos_lvt nfin=48 l=20n $ group 9, sized for a 4 % band step
Nf10p outn f10 outn vss nmos_lvt nfin=50 l=20n $ group 10, sized for a 4 % band step
Nf10n outp f10 outp vss nmos_lvt nfin=50 l=20n $ group 10, sized for a 4 % band step
Nf11p outn f11 outn vss nmos_lvt nfin=53 l=20n $ group 11, sized for a 4 % band step
Nf11n outp f11 outp vss nmos_lvt nfin=53 l=20n $ group 11, sized for a 4 % band step
Nf12p outn f12 outn vss nmos_lvt nfin=55 l=20n $ group 12, sized for a 4 % band step
Nf12n outp f12 outp vss nmos_lvt nfin=55 l=20n $ group 12, sized for a 4 % band step
Nf13p outn f13 outn vss nmos_lvt nfin=57 l=20n $ group 13, sized for a 4 % band step
Nf13n outp f13 outp vss nmos_lvt nfin=57 l=20n $ group 13, sized for a 4 % band step
Nf14p outn f14 outn vss nmos_lvt nfin=63 l=20n $ group 14, sized for a 4 % band step
Nf14n outp f14 outp vss nmos_lvt nfin=63 l=20n $ group 14, sized for a 4 % band step
Nf15p outn f15 outn vss nmos_lvt nfin=64 l=20n $ on only in band 0
Nf15n outp f15 outp vss nmos_lvt nfin=64 l=20n $ on only in band 0

* wire loads
Cwgp gindp vss {0.15f*wire}
Cwgn gindn vss {0.15f*wire}
Cwfp slfp vss {0.15f*wire}
Cwfn slfn vss {0.15f*wire}
Cwtp sltp vss {0.15f*wire}
Cwtn sltn vss {0.15f*wire}
.ends es_vco_cell
