* Divider 2/3 cell
.subckt es_div23 ck modin p ckout modout vdd vss
.param nf_st=1 nf_ck=1 nf_out=1 nf_inv=2 nf_mo=2

* flop A, NOR(ob, mb.modin.p)
* The dynamic nodes must hold for the longest clock phase here, about 9 input periods (2 ns at 4.4 GHz).
* Leakage of a few nA a fin at ss 125 C moves them by tens of mV only, so TSPC is kept for its device count.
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
Nip ckout ob vdd vdd pmos_lvt nfin={nf_inv} l=20n $ drives the next cell's clock gates
Nin ckout ob vss vss nmos_lvt nfin={nf_inv} l=20n $ drives the next cell's clock gates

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

* modout driver
Nmp modout mb vdd vdd pmos_lvt nfin={nf_mo} l=20n $ drives the previous cell's stacks
Nmn modout mb vss vss nmos_lvt nfin={nf_mo} l=20n $ drives the previous cell's stacks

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
.ends es_div23
