* Banded ring oscillator
.subckt es_vco vctrl b0 b1 b2 b3 ckp ckn vdd vss

* tuning current
* vctrl sets the loads' tuned part through vbp, so the frequency is linear in vctrl across the lock window; vbf
* sets their fixed part.
Xv2i vctrl vbp vbf vdd vss es_vco_v2i

* ring
* The crossed inputs of stage 0 are the ring's inversion. in1 comes from the previous stage, in2 from the
* one before.
Xs0 ckn ckp a1n a1p a0p a0n vbp vbf f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss es_vco_cell
Xs1 a0p a0n ckn ckp a1p a1n vbp vbf f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss es_vco_cell
Xs2 a1p a1n a0p a0n ckp ckn vbp vbf f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss es_vco_cell

* band decoder
* low bits, b1|b0 and b1&b0
Npa_nlo1 nlo1_m b1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, nlo1 switches only with the band
Npb_nlo1 nlo1 b0 nlo1_m vdd pmos_lvt nfin=1 l=20n $ minimum, nlo1 switches only with the band
Nna_nlo1 nlo1 b1 vss vss nmos_lvt nfin=1 l=20n $ minimum, nlo1 switches only with the band
Nnb_nlo1 nlo1 b0 vss vss nmos_lvt nfin=1 l=20n $ minimum, nlo1 switches only with the band
Np_lo1 lo1 nlo1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, lo1 switches only with the band
Nn_lo1 lo1 nlo1 vss vss nmos_lvt nfin=1 l=20n $ minimum, lo1 switches only with the band
Nna_nlo3 nlo3_m b1 vss vss nmos_lvt nfin=1 l=20n $ minimum, nlo3 switches only with the band
Nnb_nlo3 nlo3 b0 nlo3_m vss nmos_lvt nfin=1 l=20n $ minimum, nlo3 switches only with the band
Npa_nlo3 nlo3 b1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, nlo3 switches only with the band
Npb_nlo3 nlo3 b0 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, nlo3 switches only with the band
Np_lo3 lo3 nlo3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, lo3 switches only with the band
Nn_lo3 lo3 nlo3 vss vss nmos_lvt nfin=1 l=20n $ minimum, lo3 switches only with the band
* high bits, f12 and f4
Npa_f12 f12_m b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f12 switches only with the band
Npb_f12 f12 b2 f12_m vdd pmos_lvt nfin=1 l=20n $ minimum, f12 switches only with the band
Nna_f12 f12 b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f12 switches only with the band
Nnb_f12 f12 b2 vss vss nmos_lvt nfin=1 l=20n $ minimum, f12 switches only with the band
Np_hi1 hi1 f12 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, hi1 switches only with the band
Nn_hi1 hi1 f12 vss vss nmos_lvt nfin=1 l=20n $ minimum, hi1 switches only with the band
Nna_f4 f4_m b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f4 switches only with the band
Nnb_f4 f4 b2 f4_m vss nmos_lvt nfin=1 l=20n $ minimum, f4 switches only with the band
Npa_f4 f4 b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f4 switches only with the band
Npb_f4 f4 b2 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f4 switches only with the band
Np_hi3 hi3 f4 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, hi3 switches only with the band
Nn_hi3 hi3 f4 vss vss nmos_lvt nfin=1 l=20n $ minimum, hi3 switches only with the band
* f15 to f13
Npa_f15 f15_m hi1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f15 switches only with the band
Npb_f15 f15 lo1 f15_m vdd pmos_lvt nfin=1 l=20n $ minimum, f15 switches only with the band
Nna_f15 f15 hi1 vss vss nmos_lvt nfin=1 l=20n $ minimum, f15 switches only with the band
Nnb_f15 f15 lo1 vss vss nmos_lvt nfin=1 l=20n $ minimum, f15 switches only with the band
Npa_f14 f14_m hi1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f14 switches only with the band
Npb_f14 f14 b1 f14_m vdd pmos_lvt nfin=1 l=20n $ minimum, f14 switches only with the band
Nna_f14 f14 hi1 vss vss nmos_lvt nfin=1 l=20n $ minimum, f14 switches only with the band
Nnb_f14 f14 b1 vss vss nmos_lvt nfin=1 l=20n $ minimum, f14 switches only with the band
Npa_f13 f13_m hi1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f13 switches only with the band
Npb_f13 f13 lo3 f13_m vdd pmos_lvt nfin=1 l=20n $ minimum, f13 switches only with the band
Nna_f13 f13 hi1 vss vss nmos_lvt nfin=1 l=20n $ minimum, f13 switches only with the band
Nnb_f13 f13 lo3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f13 switches only with the band
* f11 to f8
Nna_f11 f11 b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f11 switches only with the band
Nnb_f11 f11 b2 f11_m vss nmos_lvt nfin=1 l=20n $ minimum, f11 switches only with the band
Nnc_f11 f11_m lo1 vss vss nmos_lvt nfin=1 l=20n $ minimum, f11 switches only with the band
Npa_f11 f11_u b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f11 switches only with the band
Npb_f11 f11 b2 f11_u vdd pmos_lvt nfin=1 l=20n $ minimum, f11 switches only with the band
Npc_f11 f11 lo1 f11_u vdd pmos_lvt nfin=1 l=20n $ minimum, f11 switches only with the band
Nna_f10 f10 b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f10 switches only with the band
Nnb_f10 f10 b2 f10_m vss nmos_lvt nfin=1 l=20n $ minimum, f10 switches only with the band
Nnc_f10 f10_m b1 vss vss nmos_lvt nfin=1 l=20n $ minimum, f10 switches only with the band
Npa_f10 f10_u b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f10 switches only with the band
Npb_f10 f10 b2 f10_u vdd pmos_lvt nfin=1 l=20n $ minimum, f10 switches only with the band
Npc_f10 f10 b1 f10_u vdd pmos_lvt nfin=1 l=20n $ minimum, f10 switches only with the band
Nna_f9 f9 b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f9 switches only with the band
Nnb_f9 f9 b2 f9_m vss nmos_lvt nfin=1 l=20n $ minimum, f9 switches only with the band
Nnc_f9 f9_m lo3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f9 switches only with the band
Npa_f9 f9_u b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f9 switches only with the band
Npb_f9 f9 b2 f9_u vdd pmos_lvt nfin=1 l=20n $ minimum, f9 switches only with the band
Npc_f9 f9 lo3 f9_u vdd pmos_lvt nfin=1 l=20n $ minimum, f9 switches only with the band
Np_f8 f8 b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f8 switches only with the band
Nn_f8 f8 b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f8 switches only with the band
* f7 to f1
Nna_f7 f7_m b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f7 switches only with the band
Nnb_f7 f7 b2 f7_m vss nmos_lvt nfin=1 l=20n $ minimum, f7 switches only with the band
Nnc_f7 f7 lo1 f7_m vss nmos_lvt nfin=1 l=20n $ minimum, f7 switches only with the band
Npa_f7 f7 b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f7 switches only with the band
Npb_f7 f7_u b2 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f7 switches only with the band
Npc_f7 f7 lo1 f7_u vdd pmos_lvt nfin=1 l=20n $ minimum, f7 switches only with the band
Nna_f6 f6_m b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f6 switches only with the band
Nnb_f6 f6 b2 f6_m vss nmos_lvt nfin=1 l=20n $ minimum, f6 switches only with the band
Nnc_f6 f6 b1 f6_m vss nmos_lvt nfin=1 l=20n $ minimum, f6 switches only with the band
Npa_f6 f6 b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f6 switches only with the band
Npb_f6 f6_u b2 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f6 switches only with the band
Npc_f6 f6 b1 f6_u vdd pmos_lvt nfin=1 l=20n $ minimum, f6 switches only with the band
Nna_f5 f5_m b3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f5 switches only with the band
Nnb_f5 f5 b2 f5_m vss nmos_lvt nfin=1 l=20n $ minimum, f5 switches only with the band
Nnc_f5 f5 lo3 f5_m vss nmos_lvt nfin=1 l=20n $ minimum, f5 switches only with the band
Npa_f5 f5 b3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f5 switches only with the band
Npb_f5 f5_u b2 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f5 switches only with the band
Npc_f5 f5 lo3 f5_u vdd pmos_lvt nfin=1 l=20n $ minimum, f5 switches only with the band
Nna_f3 f3_m hi3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f3 switches only with the band
Nnb_f3 f3 lo1 f3_m vss nmos_lvt nfin=1 l=20n $ minimum, f3 switches only with the band
Npa_f3 f3 hi3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f3 switches only with the band
Npb_f3 f3 lo1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f3 switches only with the band
Nna_f2 f2_m hi3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f2 switches only with the band
Nnb_f2 f2 b1 f2_m vss nmos_lvt nfin=1 l=20n $ minimum, f2 switches only with the band
Npa_f2 f2 hi3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f2 switches only with the band
Npb_f2 f2 b1 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f2 switches only with the band
Nna_f1 f1_m hi3 vss vss nmos_lvt nfin=1 l=20n $ minimum, f1 switches only with the band
Nnb_f1 f1 lo3 f1_m vss nmos_lvt nfin=1 l=20n $ minimum, f1 switches only with the band
Npa_f1 f1 hi3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f1 switches only with the band
Npb_f1 f1 lo3 vdd vdd pmos_lvt nfin=1 l=20n $ minimum, f1 switches only with the band

* wire loads
Cwvbp vbp vss {0.15f*wire}
Cwvbf vbf vss {0.15f*wire}
Cwa0p a0p vss {0.15f*wire}
Cwa0n a0n vss {0.15f*wire}
Cwa1p a1p vss {0.15f*wire}
Cwa1n a1n vss {0.15f*wire}
Cwnlo1 nlo1 vss {0.15f*wire}
Cwlo1 lo1 vss {0.15f*wire}
Cwnlo3 nlo3 vss {0.15f*wire}
Cwlo3 lo3 vss {0.15f*wire}
Cwhi1 hi1 vss {0.15f*wire}
Cwhi3 hi3 vss {0.15f*wire}
Cwf1 f1 vss {0.15f*wire}
Cwf2 f2 vss {0.15f*wire}
Cwf3 f3 vss {0.15f*wire}
Cwf4 f4 vss {0.15f*wire}
Cwf5 f5 vss {0.15f*wire}
Cwf6 f6 vss {0.15f*wire}
Cwf7 f7 vss {0.15f*wire}
Cwf8 f8 vss {0.15f*wire}
Cwf9 f9 vss {0.15f*wire}
Cwf10 f10 vss {0.15f*wire}
Cwf11 f11 vss {0.15f*wire}
Cwf12 f12 vss {0.15f*wire}
Cwf13 f13 vss {0.15f*wire}
Cwf14 f14 vss {0.15f*wire}
Cwf15 f15 vss {0.15f*wire}
Cwnlo1_m nlo1_m vss {0.15f*wire}
Cwnlo3_m nlo3_m vss {0.15f*wire}
Cwf12_m f12_m vss {0.15f*wire}
Cwf4_m f4_m vss {0.15f*wire}
Cwf15_m f15_m vss {0.15f*wire}
Cwf14_m f14_m vss {0.15f*wire}
Cwf13_m f13_m vss {0.15f*wire}
Cwf11_m f11_m vss {0.15f*wire}
Cwf11_u f11_u vss {0.15f*wire}
Cwf10_m f10_m vss {0.15f*wire}
Cwf10_u f10_u vss {0.15f*wire}
Cwf9_m f9_m vss {0.15f*wire}
Cwf9_u f9_u vss {0.15f*wire}
Cwf7_m f7_m vss {0.15f*wire}
Cwf7_u f7_u vss {0.15f*wire}
Cwf6_m f6_m vss {0.15f*wire}
Cwf6_u f6_u vss {0.15f*wire}
Cwf5_m f5_m vss {0.15f*wire}
Cwf5_u f5_u vss {0.15f*wire}
Cwf3_m f3_m vss {0.15f*wire}
Cwf2_m f2_m vss {0.15f*wire}
Cwf1_m f1_m vss {0.15f*wire}
.ends es_vco
