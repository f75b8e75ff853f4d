* Multi-modulus divider
.subckt es_mmd ck p0 p1 p2 p3 p4 fdiv fdivh vdd vss
X0 ck m1 p0 c1 fdiv vdd vss es_div23_tspc
X1 c1 m2 p1 c2 m1 vdd vss es_div23
X2 c2 m3 p2 c3 m2 vdd vss es_div23
X3 c3 m2 p3 p4 m3 c2 fdivh vdd vss es_mmd_ext

* wire loads
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_m3 m3 vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
.ends es_mmd
