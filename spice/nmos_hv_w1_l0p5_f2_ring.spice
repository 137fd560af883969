* nmos_hv_w1_l0p5_f2_ring

.subckt nmos_hv_w1_l0p5_f2 D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.5u ng=2
.ends nmos_hv_w1_l0p5_f2

.subckt nmos_hv_w1_l0p5_f2_ring D G S B
X1 D G S B nmos_hv_w1_l0p5_f2
.ends nmos_hv_w1_l0p5_f2_ring
