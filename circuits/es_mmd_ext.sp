* Last divider cell with range extension
.subckt es_mmd_ext ck ld p3 p4 modout ckprev half vdd vss
.param nf=1 nf_mo=2 l_keep=80n

* flop C, NOR(r.ob, p3.(mb + rb))
* While r = 0 every ck edge forces (o, m) = (p3, 1). m then holds the previous cell's modin high, and
* o = p3 carries the swallow of the first long cycle after p4 rises.
Ncpu1 c1 r vdd vdd pmos_lvt nfin={nf} l=20n $ pull-up, first factor
Ncpu2 c1 ob vdd vdd pmos_lvt nfin={nf} l=20n $ pull-up, first factor
Ncpu3 c2 p3 c1 vdd pmos_lvt nfin={nf} l=20n $ pull-up, second factor
Ncpu4 c3 mb c1 vdd pmos_lvt nfin={nf} l=20n $ pull-up, second factor
Ncpu5 c2 rb c3 vdd pmos_lvt nfin={nf} l=20n $ pull-up, second factor
Ncpck xc ck c2 vdd pmos_lvt nfin={nf} l=20n $ clocked pull-up
Ncpd1 xc r cn1 vss nmos_lvt nfin={nf} l=20n $ hold-o branch, enabled by r
Ncpd2 cn1 ob vss vss nmos_lvt nfin={nf} l=20n $ hold-o branch
Ncpd3 xc p3 cn2 vss nmos_lvt nfin={nf} l=20n $ swallow / forced-o branch
Ncpd4 cn2 mb vss vss nmos_lvt nfin={nf} l=20n $ swallow when m is low
Ncpd5 cn2 rb vss vss nmos_lvt nfin={nf} l=20n $ forced o = p3 while r = 0
Ncyp yc ck vdd vdd pmos_lvt nfin={nf} l=20n $ precharge
Ncyn yc xc cn3 vss nmos_lvt nfin={nf} l=20n $ evaluate
Ncyc cn3 ck vss vss nmos_lvt nfin={nf} l=20n $ evaluate foot
Ncop ob yc vdd vdd pmos_lvt nfin={nf} l=20n $ output pull-up
Ncon ob yc cn4 vss nmos_lvt nfin={nf} l=20n $ output pull-down
Ncoc cn4 ck vss vss nmos_lvt nfin={nf} l=20n $ output foot

* flop D, NOR(r.(ob + modout))
Ndpu1 xd2 r vdd vdd pmos_lvt nfin={nf} l=20n $ r = 0 forces m high
Ndpu2 d1 ob vdd vdd pmos_lvt nfin={nf} l=20n $ o high and m low
Ndpu3 xd2 modout d1 vdd pmos_lvt nfin={nf} l=20n $ o high and m low
Ndpck xd ck xd2 vdd pmos_lvt nfin={nf} l=20n $ clocked pull-up
Ndpd1 xd r dn1 vss nmos_lvt nfin={nf} l=20n $ pull-down stack
Ndpd2 dn1 ob vss vss nmos_lvt nfin={nf} l=20n $ pull-down stack
Ndpd3 dn1 modout vss vss nmos_lvt nfin={nf} l=20n $ pull-down stack
Ndyp yd ck vdd vdd pmos_lvt nfin={nf} l=20n $ precharge
Ndyn yd xd dn2 vss nmos_lvt nfin={nf} l=20n $ evaluate
Ndyc dn2 ck vss vss nmos_lvt nfin={nf} l=20n $ evaluate foot
Ndop modout yd vdd vdd pmos_lvt nfin={nf_mo} l=20n $ drives the previous cell's stacks
Ndon modout yd dn3 vss nmos_lvt nfin={nf_mo} l=20n $ drives the previous cell's stacks
Ndoc dn3 ck vss vss nmos_lvt nfin={nf_mo} l=20n $ output foot
Nmbp mb modout vdd vdd pmos_lvt nfin={nf} l=20n $ mb for flop C
Nmbn mb modout vss vss nmos_lvt nfin={nf} l=20n $ mb for flop C

* range register r
Nepu e1 p4 vdd vdd pmos_lvt nfin={nf} l=20n $ first gate: inverter
Nepck xe ld e1 vdd pmos_lvt nfin={nf} l=20n $ clocked pull-up
Nepd xe p4 vss vss nmos_lvt nfin={nf} l=20n $ first gate: inverter
Neyp ye ld vdd vdd pmos_lvt nfin={nf} l=20n $ precharge
Neyn ye xe en1 vss nmos_lvt nfin={nf} l=20n $ evaluate
Neyc en1 ld vss vss nmos_lvt nfin={nf} l=20n $ evaluate foot
Neop rb ye vdd vdd pmos_lvt nfin={nf} l=20n $ output rb = not p4
Neon rb ye en2 vss nmos_lvt nfin={nf} l=20n $ output pull-down
Neoc en2 ld vss vss nmos_lvt nfin={nf} l=20n $ output foot
Nrp r rb vdd vdd pmos_lvt nfin={nf} l=20n $ r for flops C and D
Nrn r rb vss vss nmos_lvt nfin={nf} l=20n $ r for flops C and D
Nkp rb r vdd vdd pmos_lvt nfin=1 l={l_keep} $ weak keeper: rb floats while ld is low, up to 12 ns
Nkn rb r vss vss nmos_lvt nfin=1 l={l_keep} $ weak keeper, overridden by the output stage

* half-cycle tap
* half rises once a division cycle, 9 input periods before fdiv rises (t1, cycles of 12 to 23) or 15 before
* (t2, cycles of 24 to 31, where 9 before would lie up to 0.71 into the cycle). Under 12 it stays low.
* flop t1, NOR(ck, ld, r.(ob + modout)) on ckprev falling: true at one ckprev edge a cycle, in the cell's
* state (o, m) = (1, 0) or with the cell held (r = 0)
Nhip ckb ckprev vdd vdd pmos_lvt nfin=1 l=20n $ tap clock, one more gate pair on c2
Nhin ckb ckprev vss vss nmos_lvt nfin=1 l=20n $ tap clock, one more gate pair on c2
Nhpu1 h1 r vdd vdd pmos_lvt nfin={nf} l=20n $ cell held; one fin: inputs settle 2 input periods before ckprev falls
Nhpu2 h4 ob vdd vdd pmos_lvt nfin={nf} l=20n $ state (1, 0)
Nhpu3 h1 modout h4 vdd pmos_lvt nfin={nf} l=20n $ state (1, 0)
Nhpu4 h2 ld h1 vdd pmos_lvt nfin={nf} l=20n $ previous cell's m low
Nhpu5 h3 ck h2 vdd pmos_lvt nfin={nf} l=20n $ ck falls last, 2 periods before ckprev falls
Nhpck xh ckb h3 vdd pmos_lvt nfin={nf} l=20n $ clocked pull-up next to xh
Nhpd1 xh ck vss vss nmos_lvt nfin={nf} l=20n $ ck high
Nhpd2 xh ld vss vss nmos_lvt nfin={nf} l=20n $ previous cell's m high
Nhpd3 xh r hn1 vss nmos_lvt nfin={nf} l=20n $ cell counting and
Nhpd4 hn1 ob vss vss nmos_lvt nfin={nf} l=20n $ o low
Nhpd5 hn1 modout vss vss nmos_lvt nfin={nf} l=20n $ or m high
Nhyp yh ckb vdd vdd pmos_lvt nfin={nf} l=20n $ precharge
Nhyn yh xh hn2 vss nmos_lvt nfin={nf} l=20n $ evaluate
Nhyc hn2 ckb vss vss nmos_lvt nfin={nf} l=20n $ evaluate foot
Nhop t1 yh vdd vdd pmos_lvt nfin={nf} l=20n $ t1 is high for one ckprev period: no output dip
Nhon t1 yh hn3 vss nmos_lvt nfin={nf} l=20n $ output pull-down
Nhoc hn3 ckb vss vss nmos_lvt nfin={nf} l=20n $ output foot
* flop t2, NOR(o, modout) on ck: true only at the ck edge that leaves the swallow state (0, 0)
Ngip oa ob vdd vdd pmos_lvt nfin={nf} l=20n $ o for flop t2
Ngin oa ob vss vss nmos_lvt nfin={nf} l=20n $ o for flop t2
Ngpu1 g1 oa vdd vdd pmos_lvt nfin={nf} l=20n $ o low
Ngpu2 g2 modout g1 vdd pmos_lvt nfin={nf} l=20n $ m low
Ngpck xg ck g2 vdd pmos_lvt nfin={nf} l=20n $ clocked pull-up next to xg
Ngpd1 xg oa vss vss nmos_lvt nfin={nf} l=20n $ o high
Ngpd2 xg modout vss vss nmos_lvt nfin={nf} l=20n $ m high
Ngyp yg ck vdd vdd pmos_lvt nfin={nf} l=20n $ precharge
Ngyn yg xg gn1 vss nmos_lvt nfin={nf} l=20n $ evaluate
Ngyc gn1 ck vss vss nmos_lvt nfin={nf} l=20n $ evaluate foot
Ngop t2 yg vdd vdd pmos_lvt nfin={nf} l=20n $ t2 is high for one ck period: no output dip
Ngon t2 yg gn2 vss nmos_lvt nfin={nf} l=20n $ output pull-down
Ngoc gn2 ck vss vss nmos_lvt nfin={nf} l=20n $ output foot
* half = t1 + t2
* t1 rises while t2 is high in the long cycles, and t2 falls while t1 is high, so the OR rises once.
Nqp1 q1 t1 vdd vdd pmos_lvt nfin={nf} l=20n $ NOR, drives the output stage only
Nqp2 hb t2 q1 vdd pmos_lvt nfin={nf} l=20n $ NOR, drives the output stage only
Nqn1 hb t1 vss vss nmos_lvt nfin={nf} l=20n $ NOR, drives the output stage only
Nqn2 hb t2 vss vss nmos_lvt nfin={nf} l=20n $ NOR, drives the output stage only
Nqop half hb vdd vdd pmos_lvt nfin=3 l=20n $ kit buffer plus 3 fF of tap wire, as fdiv
Nqon half hb vss vss nmos_lvt nfin=3 l=20n $ kit buffer plus 3 fF of tap wire, as fdiv

* wire loads
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_xc xc vss {0.15f*wire}
Cw_cn1 cn1 vss {0.15f*wire}
Cw_cn2 cn2 vss {0.15f*wire}
Cw_yc yc vss {0.15f*wire}
Cw_cn3 cn3 vss {0.15f*wire}
Cw_ob ob vss {0.15f*wire}
Cw_cn4 cn4 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_xd2 xd2 vss {0.15f*wire}
Cw_xd xd vss {0.15f*wire}
Cw_dn1 dn1 vss {0.15f*wire}
Cw_yd yd vss {0.15f*wire}
Cw_dn2 dn2 vss {0.15f*wire}
Cw_dn3 dn3 vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_e1 e1 vss {0.15f*wire}
Cw_xe xe vss {0.15f*wire}
Cw_ye ye vss {0.15f*wire}
Cw_en1 en1 vss {0.15f*wire}
Cw_rb rb vss {0.15f*wire}
Cw_en2 en2 vss {0.15f*wire}
Cw_r r vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_h1 h1 vss {0.15f*wire}
Cw_h2 h2 vss {0.15f*wire}
Cw_h3 h3 vss {0.15f*wire}
Cw_h4 h4 vss {0.15f*wire}
Cw_xh xh vss {0.15f*wire}
Cw_hn1 hn1 vss {0.15f*wire}
Cw_yh yh vss {0.15f*wire}
Cw_hn2 hn2 vss {0.15f*wire}
Cw_t1 t1 vss {0.15f*wire}
Cw_hn3 hn3 vss {0.15f*wire}
Cw_oa oa vss {0.15f*wire}
Cw_g1 g1 vss {0.15f*wire}
Cw_g2 g2 vss {0.15f*wire}
Cw_xg xg vss {0.15f*wire}
Cw_yg yg vss {0.15f*wire}
Cw_gn1 gn1 vss {0.15f*wire}
Cw_t2 t2 vss {0.15f*wire}
Cw_gn2 gn2 vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_hb hb vss {0.15f*wire}
.ends es_mmd_ext
