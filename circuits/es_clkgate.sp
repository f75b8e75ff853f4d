* Glitch-free clock gate
.subckt es_clkgate ck en ckg vdd vss

* local clocks
Nckn ckb ck vss vss nmos_lvt nfin=2 l=20n $ drives the six nfin 1 clock gates of flop and latch
Nckp ckb ck vdd vdd pmos_lvt nfin=2 l=20n $ as Nckn, pull-up for the same load
Ngcn ckbg ck vss vss nmos_lvt nfin=3 l=20n $ gate path kept apart from the latch clock load
Ngcp ckbg ck vdd vdd pmos_lvt nfin=3 l=20n $ as Ngcn, pull-up of the gate path

* synchroniser flop, master
* The flop and latch are built from own static gates rather than kit cells, because the kit flop and clock
* gate would take 50 devices with their extracted networks, against 32 here.
Ntmn en ckb m vss nmos_lvt nfin=1 l=20n $ en sees one fin pair from the kit buffer
Ntmp en ck m vdd pmos_lvt nfin=1 l=20n $ with Ntmn, the one fin pair on en
Nimn mb m vss vss nmos_lvt nfin=1 l=20n $ least load in the loop for the shortest resolution time
Nimp mb m vdd vdd pmos_lvt nfin=1 l=20n $ as Nimn, least load in the loop
Nfmn1 fmn mb vss vss nmos_lvt nfin=1 l=20n $ minimum, least load on mb
Nfmn2 m ck fmn vss nmos_lvt nfin=1 l=20n $ minimum, least load on m
Nfmp1 fmp mb vdd vdd pmos_lvt nfin=1 l=20n $ minimum, least load on mb
Nfmp2 m ckb fmp vdd pmos_lvt nfin=1 l=20n $ minimum, least load on m

* synchroniser flop, slave
Ntsn mb ck s vss nmos_lvt nfin=1 l=20n $ minimum slave gate, light load on mb
Ntsp mb ckb s vdd pmos_lvt nfin=1 l=20n $ as Ntsn, light load on mb
Nisn q s vss vss nmos_lvt nfin=1 l=20n $ minimum, least load in the slave loop
Nisp q s vdd vdd pmos_lvt nfin=1 l=20n $ as Nisn, least load in the loop
Nfsn1 fsn q vss vss nmos_lvt nfin=1 l=20n $ minimum feedback, holds s while ck low
Nfsn2 s ckb fsn vss nmos_lvt nfin=1 l=20n $ minimum feedback, holds s while ck low
Nfsp1 fsp q vdd vdd pmos_lvt nfin=1 l=20n $ minimum feedback, holds s while ck low
Nfsp2 s ck fsp vdd pmos_lvt nfin=1 l=20n $ minimum feedback, holds s while ck low

* gate latch
* q moves 13 ps after ck rises (tt), later than ckb falls, so the latch is shut before new data reaches it.
Ntln q ckb l vss nmos_lvt nfin=1 l=20n $ minimum, data moves only when en changes
Ntlp q ck l vdd pmos_lvt nfin=1 l=20n $ minimum, data moves only when en changes
Niln lb l vss vss nmos_lvt nfin=1 l=20n $ lb only steers the nor during a low phase of ck
Nilp lb l vdd vdd pmos_lvt nfin=1 l=20n $ as Niln, lb changes only with en
Nfln1 fln lb vss vss nmos_lvt nfin=1 l=20n $ minimum feedback, holds l while ck high
Nfln2 l ck fln vss nmos_lvt nfin=1 l=20n $ minimum feedback, holds l while ck high
Nflp1 flp lb vdd vdd pmos_lvt nfin=1 l=20n $ minimum feedback, holds l while ck high
Nflp2 l ckb flp vdd pmos_lvt nfin=1 l=20n $ minimum feedback, holds l while ck high

* output nor
Ngn1 ckg ckbg vss vss nmos_lvt nfin=2 l=20n $ drives the 14 fins of the buffer input
Ngn2 ckg lb vss vss nmos_lvt nfin=2 l=20n $ as Ngn1, holds ckg low when gated
Ngp2 gp lb vdd vdd pmos_lvt nfin=4 l=20n $ static while enabled
Ngp1 ckg ckbg gp vdd pmos_lvt nfin=4 l=20n $ clock device next to the output; two in series against Ngn1

* wire loads
Cw1 ckb vss {0.15f*wire}
Cw2 ckbg vss {0.15f*wire}
Cw3 m vss {0.15f*wire}
Cw4 mb vss {0.15f*wire}
Cw5 fmn vss {0.15f*wire}
Cw6 fmp vss {0.15f*wire}
Cw7 s vss {0.15f*wire}
Cw8 q vss {0.15f*wire}
Cw9 fsn vss {0.15f*wire}
Cw10 fsp vss {0.15f*wire}
Cw11 l vss {0.15f*wire}
Cw12 lb vss {0.15f*wire}
Cw13 fln vss {0.15f*wire}
Cw14 flp vss {0.15f*wire}
Cw15 gp vss {0.15f*wire}
.ends es_clkgate
