* First divider cell, TSPC
.subckt es_div23_tspc ck modin p ckout fdiv vdd vss
.param nf_st=2 nf_ck=2 nf_out=2 nf_inv=3 nf_fd=3

* flop A, NOR(ob, mb.modin.p)
* No reset is needed, because all four (o, m) states are legal and the cell counts from any of them.
Napu1 a1 ob vdd vdd pmos_lvt nfin={nf_st} l=20n $ hold-o branch
Napu2 a2 mb a1 vdd pmos_lvt nfin={nf_st} l=20n $ no-swallow branch, m high
Napu3 a2 modin a1 vdd pmos_lvt nfin={nf_st} l=20n $ no-swallow branch, modin low
Napu4 a2 p a1 vdd pmos_lvt nfin={nf_st} l=20n $ no-swallow branch, p low
Napck xa ck a2 vdd pmos_lvt nfin={nf_ck} l=20n $ clocked pull-up next to xa
Napd1 xa ob vss vss nmos_lvt nfin={nf_st} l=20n $ o low -> o rises
Napd2 xa modin an1 vss nmos_lvt nfin={nf_st} l=20n $ modin arrives last: top of the stack
Napd3 an1 mb an2 vss nmos_lvt nfin={nf_st} l=20n $ swallow stack
Napd4 an2 p vss vss nmos_lvt nfin={nf_st} l=20n $ swallow stack, p static
* flop A, precharge and output
Nayp ya ck vdd vdd pmos_lvt nfin={nf_ck} l=20n $ precharge ya while ck low
Nayn ya xa an3 vss nmos_lvt nfin={nf_ck} l=20n $ evaluate on ck high
Nayc an3 ck vss vss nmos_lvt nfin={nf_ck} l=20n $ evaluate foot
Naop ob ya vdd vdd pmos_lvt nfin={nf_out} l=20n $ ob never stays high: no output glitch on the clock path
Naon ob ya an4 vss nmos_lvt nfin={nf_out} l=20n $ output pull-down
Naoc an4 ck vss vss nmos_lvt nfin={nf_out} l=20n $ output foot
* ckout buffer
Nip ckout ob vdd vdd pmos_lvt nfin={nf_inv} l=20n $ drives 8 clock gates of the next cell
Nin ckout ob vss vss nmos_lvt nfin={nf_inv} l=20n $ drives 8 clock gates of the next cell

* flop B, NAND(o, mb, modin)
Nbpu1 b1 ckout vdd vdd pmos_lvt nfin={nf_st} l=20n $ parallel pull-ups
Nbpu2 b1 mb vdd vdd pmos_lvt nfin={nf_st} l=20n $ parallel pull-ups
Nbpu3 b1 modin vdd vdd pmos_lvt nfin={nf_st} l=20n $ parallel pull-ups
Nbpck xb ck b1 vdd pmos_lvt nfin={nf_ck} l=20n $ clocked pull-up
Nbpd1 xb modin bn1 vss nmos_lvt nfin={nf_st} l=20n $ modin arrives last: top of the stack
Nbpd2 bn1 ckout bn2 vss nmos_lvt nfin={nf_st} l=20n $ three-high stack
Nbpd3 bn2 mb vss vss nmos_lvt nfin={nf_st} l=20n $ three-high stack
* flop B, precharge and output
Nbyp yb ck vdd vdd pmos_lvt nfin={nf_ck} l=20n $ precharge yb while ck low
Nbyn yb xb bn3 vss nmos_lvt nfin={nf_ck} l=20n $ evaluate on ck high
Nbyc bn3 ck vss vss nmos_lvt nfin={nf_ck} l=20n $ evaluate foot
Nbop mb yb vdd vdd pmos_lvt nfin={nf_out} l=20n $ output pull-up
Nbon mb yb bn4 vss nmos_lvt nfin={nf_out} l=20n $ output pull-down
Nboc bn4 ck vss vss nmos_lvt nfin={nf_out} l=20n $ output foot

* fdiv driver
* fdiv is taken from the m flop because its rising edge is clean. mb only dips while it stays high.
Nfp fdiv mb vdd vdd pmos_lvt nfin={nf_fd} l=20n $ kit buffer plus 3 fF of fdiv wire
Nfn fdiv mb vss vss nmos_lvt nfin={nf_fd} l=20n $ kit buffer plus 3 fF of fdiv wire

* wire loads
Cw_a1 a1 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_xa xa vss {0.15f*wire}
Cw_an1 an1 vss {0.15f*wire}
Cw_an2 an2 vss {0.15f*wire}
Cw_ya ya vss {0.15f*wire}
Cw_an3 an3 vss {0.15f*wire}
Cw_ob ob vss {0.15f*wire}
Cw_an4 an4 vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
Cw_bn1 bn1 vss {0.15f*wire}
Cw_bn2 bn2 vss {0.15f*wire}
Cw_yb yb vss {0.15f*wire}
Cw_bn3 bn3 vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_bn4 bn4 vss {0.15f*wire}
.ends es_div23_tspc
