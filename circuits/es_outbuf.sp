* Clock output buffer
.subckt es_outbuf in out vdd vss
.param nfin_n1=6 nfin_p1=8 nfin_n2=24 nfin_p2=32

* first stage
Nn1 mid in vss vss nmos_lvt nfin={nfin_n1} l=20n $ 14 fins in all, a light load on the gate's nor
Np1 mid in vdd vdd pmos_lvt nfin={nfin_p1} l=20n $ p over n 4:3 for equal rise and fall at ss 125 C

* output stage
Nn2 out mid vss vss nmos_lvt nfin={nfin_n2} l=20n $ fanout 4 from mid; 20-80 % edges of 30 ps into 40 fF at ss
Np2 out mid vdd vdd pmos_lvt nfin={nfin_p2} l=20n $ same 4:3; out high within 2 ps of ck high at every corner

* wire loads
Cw1 mid vss {0.15f*wire}
.ends es_outbuf
