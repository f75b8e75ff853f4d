* Last divider cell with range extension
.subckt es_mmd_ext ck ld p3 p4 modout vdd vss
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
.ends es_mmd_ext
