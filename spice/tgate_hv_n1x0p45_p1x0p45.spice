* tgate_hv_n1x0p45_p1x0p45

.subckt nmos_hv_w1_l0p45_f1 D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.45u ng=1
.ends nmos_hv_w1_l0p45_f1

.subckt nmos_hv_w1_l0p45_f1_ring D G S B
X1 D G S B nmos_hv_w1_l0p45_f1
.ends nmos_hv_w1_l0p45_f1_ring

.subckt pmos_hv_w1_l0p45_f1 D G S B
XM1 D G S B sg13_hv_pmos w=1u l=0.45u ng=1
.ends pmos_hv_w1_l0p45_f1

.subckt pmos_hv_w1_l0p45_f1_ring D G S B
X1 D G S B pmos_hv_w1_l0p45_f1
.ends pmos_hv_w1_l0p45_f1_ring

.subckt tgate_hv_n1x0p45_p1x0p45 A B EN ENB VDD VSS
XN B EN A VSS nmos_hv_w1_l0p45_f1_ring
XP B ENB A VDD pmos_hv_w1_l0p45_f1_ring
.ends tgate_hv_n1x0p45_p1x0p45
