* nmos_hv_w1p005_l0p455_f1_ring

.subckt nmos_hv_w1p005_l0p455_f1 D G S B
XM1 D G S B sg13_hv_nmos w=1.005u l=0.455u ng=1
.ends nmos_hv_w1p005_l0p455_f1

.subckt nmos_hv_w1p005_l0p455_f1_ring D G S B
X1 D G S B nmos_hv_w1p005_l0p455_f1
.ends nmos_hv_w1p005_l0p455_f1_ring
