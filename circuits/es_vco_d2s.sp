* Ring swing to CMOS
.subckt es_vco_d2s inp inn out vdd vss

* input pair
Nref ref inn vss vss nmos_lvt nfin=4 l=20n $ gain for the ring's partial swing
Nsig sig inp vss vss nmos_lvt nfin=4 l=20n $ gain for the ring's partial swing

* mirror load
Nmref ref ref vdd vdd pmos_lvt nfin=3 l=20n $ mirror sets the trip point
Nmsig sig ref vdd vdd pmos_lvt nfin=3 l=20n $ mirror sets the trip point

* output inverter
Nop out sig vdd vdd pmos_lvt nfin=3 l=20n $ drives the next stage and the 3 fF tap net
Non out sig vss vss nmos_lvt nfin=2 l=20n $ drives the next stage and the 3 fF tap net

* wire loads
Cwref ref vss {0.15f*wire}
Cwsig sig vss {0.15f*wire}
.ends es_vco_d2s
