* tgate_hv_n0p425x0p455_p1p005x0p405

.subckt nmos_hv_w0p425_l0p455_f1 D G S B
XM1 D G S B sg13_hv_nmos w=0.425u l=0.455u ng=1
.ends nmos_hv_w0p425_l0p455_f1

.subckt nmos_hv_w0p425_l0p455_f1_ring D G S B
X1 D G S B nmos_hv_w0p425_l0p455_f1
.ends nmos_hv_w0p425_l0p455_f1_ring

.subckt pmos_hv_w1p005_l0p405_f1 D G S B
XM1 D G S B sg13_hv_pmos w=1.005u l=0.405u ng=1
.ends pmos_hv_w1p005_l0p405_f1

.subckt pmos_hv_w1p005_l0p405_f1_ring D G S B
X1 D G S B pmos_hv_w1p005_l0p405_f1
.ends pmos_hv_w1p005_l0p405_f1_ring

.subckt tgate_hv_n0p425x0p455_p1p005x0p405 A B EN ENB VDD VSS
XN B EN A VSS nmos_hv_w0p425_l0p455_f1_ring
XP B ENB A VDD pmos_hv_w1p005_l0p405_f1_ring
.ends tgate_hv_n0p425x0p455_p1p005x0p405
