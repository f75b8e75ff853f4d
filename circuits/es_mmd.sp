* es_mmd: multi-modulus divider, moduli 8 to 31 = 16 p4 + 8 p3 + 4 p2 + 2 p1 + p0 (p3 = 1 when p4 = 0)
* Extended-range chain of 2/3 cells (Vaucher): es_div23_tspc at the oscillator rate, two es_div23, es_mmd_ext.
* Ports: ck (full-swing oscillator clock), p0..p4 (modulus, from kit buffers), fdiv (divided clock), vdd, vss.
* fdiv is the first cell's mod-out (its m flip-flop), buffered: high for one ck period a division cycle,
* rising on the ck edge where the first cell takes p0. Every p bit is used at a mod edge before fdiv rises, and
* p4 is registered on the third cell's mod edge, so p may change right after fdiv rises: within 7 ck periods
* for moduli 14 to 31, within 1 ck period where the old or new modulus is under 14. A p written after an fdiv
* edge sets the length of the division cycle that starts at the next fdiv edge.
.subckt es_mmd ck p0 p1 p2 p3 p4 fdiv vdd vss
X0 ck m1 p0 c1 fdiv vdd vss es_div23_tspc
X1 c1 m2 p1 c2 m1 vdd vss es_div23
X2 c2 m3 p2 c3 m2 vdd vss es_div23
X3 c3 m2 p3 p4 m3 vdd vss es_mmd_ext

* wire loads (0.15 fF a local net)
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_m3 m3 vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
.ends es_mmd
