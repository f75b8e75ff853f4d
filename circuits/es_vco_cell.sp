* Ring oscillator delay cell
* Differential stage with two delay paths: in1 from the previous stage, in2 (negative skew) from two back.
* vctrl sets the PMOS loads (f falls as vctrl rises); f1..f15 switch the band fins in (fk = 1 loads the node).
.subckt es_vco_cell in1p in1n in2p in2n outp outn vctrl f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss
.param r_ind=5k r_deg=1.2k

* input pair
Nin1p outn in1p vss vss nmos_lvt nfin=64 l=70n $ sets the stage delay; strongest device, so the CM follows vctrl
Nin1n outp in1n vss vss nmos_lvt nfin=64 l=70n $ sets the stage delay; strongest device, so the CM follows vctrl

* negative-skewed pair
Nin2p outn in2p vdd vdd pmos_lvt nfin=4 l=70n $ small: the in2 loop is even and latches if gm2 nears gm1
Nin2n outp in2n vdd vdd pmos_lvt nfin=4 l=70n $ small: the in2 loop is even and latches if gm2 nears gm1

* tuning loads
Nldp outn vctrl sldp vdd pmos_lvt nfin=28 l=60n $ wide, so it still steers at V_hi (Vsg near Vth)
Nldn outp vctrl sldn vdd pmos_lvt nfin=28 l=60n $ wide, so it still steers at V_hi (Vsg near Vth)
Rldp vdd sldp {r_deg*rfac} $ degeneration flattens the gain near V_lo
Rldn vdd sldn {r_deg*rfac} $ degeneration flattens the gain near V_lo

* composite inductive load
Nindp vdd gindp outn vss nmos_lvt nfin=4 l=70n $ holds the CM at start-up and at vctrl = vdd
Nindn vdd gindn outp vss nmos_lvt nfin=4 l=70n $ holds the CM at start-up and at vctrl = vdd
Rindp vdd gindp {r_ind*rfac} $ R Cgs well below the ring rate: inductive there
Rindn vdd gindn {r_ind*rfac} $ R Cgs well below the ring rate: inductive there

* regeneration
Nxp outn outp vss vss nmos_lvt nfin=8 l=70n $ small; more makes the top band latch at vctrl = 0
Nxn outp outn vss vss nmos_lvt nfin=8 l=70n $ small; more makes the top band latch at vctrl = 0

* band fins
* Group k adds the same fraction of the load as the band below, so each band step is one ratio.
Nf1p outn f1 outn vss nmos_lvt nfin=17 l=20n $ smallest group, last to switch
Nf1n outp f1 outp vss nmos_lvt nfin=17 l=20n $ smallest group, last to switch
Nf2p outn f2 outn vss nmos_lvt nfin=18 l=20n
Nf2n outp f2 outp vss nmos_lvt nfin=18 l=20n
Nf3p outn f3 outn vss nmos_lvt nfin=18 l=20n
Nf3n outp f3 outp vss nmos_lvt nfin=18 l=20n
Nf4p outn f4 outn vss nmos_lvt nfin=20 l=20n
Nf4n outp f4 outp vss nmos_lvt nfin=20 l=20n
Nf5p outn f5 outn vss nmos_lvt nfin=21 l=20n
Nf5n outp f5 outp vss nmos_lvt nfin=21 l=20n
Nf6p outn f6 outn vss nmos_lvt nfin=22 l=20n
Nf6n outp f6 outp vss nmos_lvt nfin=22 l=20n
Nf7p outn f7 outn vss nmos_lvt nfin=23 l=20n
Nf7n outp f7 outp vss nmos_lvt nfin=23 l=20n
Nf8p outn f8 outn vss nmos_lvt nfin=24 l=20n
Nf8n outp f8 outp vss nmos_lvt nfin=24 l=20n
Nf9p outn f9 outn vss nmos_lvt nfin=25 l=20n
Nf9n outp f9 outp vss nmos_lvt nfin=25 l=20n
Nf10p outn f10 outn vss nmos_lvt nfin=26 l=20n
Nf10n outp f10 outp vss nmos_lvt nfin=26 l=20n
Nf11p outn f11 outn vss nmos_lvt nfin=28 l=20n
Nf11n outp f11 outp vss nmos_lvt nfin=28 l=20n
Nf12p outn f12 outn vss nmos_lvt nfin=29 l=20n
Nf12n outp f12 outp vss nmos_lvt nfin=29 l=20n
Nf13p outn f13 outn vss nmos_lvt nfin=30 l=20n
Nf13n outp f13 outp vss nmos_lvt nfin=30 l=20n
Nf14p outn f14 outn vss nmos_lvt nfin=32 l=20n
Nf14n outp f14 outp vss nmos_lvt nfin=32 l=20n
Nf15p outn f15 outn vss nmos_lvt nfin=33 l=20n $ largest group, band 0 only
Nf15n outp f15 outp vss nmos_lvt nfin=33 l=20n $ largest group, band 0 only

* wire loads
Cwgp gindp vss {0.15f*wire}
Cwgn gindn vss {0.15f*wire}
Cwsp sldp vss {0.15f*wire}
Cwsn sldn vss {0.15f*wire}
.ends es_vco_cell
