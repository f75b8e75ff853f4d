* delvtrand check: drain current with a threshold offset against the same device with its gate moved as far
.include header.sp
.param dvt=15m

vdd   vdd 0 {vdd}
vdn   dn  0 {vdd/2}
vgn   gn  0 {vdd/2}
vgn2  gn2 0 {vdd/2+dvt}
vdp   dp  0 {vdd/2}
vgp   gp  0 {vdd/2}
vgp2  gp2 0 {vdd/2-dvt}

* one fin, so the offset is the sigma of the mismatch runs
Nnplain dn gn  0   0   nmos_lvt nfin=1 l=20n
Nnshift dn gn  0   0   nmos_lvt nfin=1 l=20n delvtrand={dvt}
Nngate  dn gn2 0   0   nmos_lvt nfin=1 l=20n
Npplain dp gp  vdd vdd pmos_lvt nfin=1 l=20n
Npshift dp gp  vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt}
Npgate  dp gp2 vdd vdd pmos_lvt nfin=1 l=20n

.control
op
let a = @nnplain[ids]
echo "n_plain = $&a"
let a = @nnshift[ids]
echo "n_delvtrand = $&a"
let a = @nngate[ids]
echo "n_gate = $&a"
let a = @npplain[ids]
echo "p_plain = $&a"
let a = @npshift[ids]
echo "p_delvtrand = $&a"
let a = @npgate[ids]
echo "p_gate = $&a"
echo "dvt_offset = 0.015"
echo "delvtrand_done"
.endc
.end
