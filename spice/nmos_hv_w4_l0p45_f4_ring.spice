* nmos_hv_w4_l0p45_f4_ring

.subckt nmos_hv_w4_l0p45_f4 D G S B
XM1 D G S B sg13_hv_nmos w=4u l=0.45u ng=4
.ends nmos_hv_w4_l0p45_f4

.subckt nmos_hv_w4_l0p45_f4_ring D G S B
X1 D G S B nmos_hv_w4_l0p45_f4
.ends nmos_hv_w4_l0p45_f4_ring
