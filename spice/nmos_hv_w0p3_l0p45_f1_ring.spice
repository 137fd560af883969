* nmos_hv_w0p3_l0p45_f1_ring

.subckt nmos_hv_w0p3_l0p45_f1 D G S B
XM1 D G S B sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends nmos_hv_w0p3_l0p45_f1

.subckt nmos_hv_w0p3_l0p45_f1_ring D G S B
X1 D G S B nmos_hv_w0p3_l0p45_f1
.ends nmos_hv_w0p3_l0p45_f1_ring
