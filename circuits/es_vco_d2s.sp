* Ring swing to CMOS
* Converts the ring's differential swing (inp/inn) to a full-swing clock at out, in phase with inp.
.subckt es_vco_d2s inp inn out vdd vss

* input pair
Nref ref inn vss vss nmos_lvt nfin=4 l=20n $ gm against the ring's 0.3 V swing at the top band
Nsig sig inp vss vss nmos_lvt nfin=4 l=20n $ gm against the ring's 0.3 V swing at the top band

* mirror load
Nmref ref ref vdd vdd pmos_lvt nfin=3 l=20n $ trip point near the ring's CM
Nmsig sig ref vdd vdd pmos_lvt nfin=3 l=20n $ trip point near the ring's CM

* output inverter
Nop out sig vdd vdd pmos_lvt nfin=3 l=20n $ drives the next stage and the 3 fF tap
Non out sig vss vss nmos_lvt nfin=2 l=20n $ drives the next stage and the 3 fF tap

* wire loads
Cwref ref vss {0.15f*wire}
Cwsig sig vss {0.15f*wire}
.ends es_vco_d2s
