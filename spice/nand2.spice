* nand2

.subckt nmos_hv_w1p2_l0p45_f2 D G S B
XM1 D G S B sg13_hv_nmos w=1.2u l=0.45u ng=2
.ends nmos_hv_w1p2_l0p45_f2

.subckt pmos_hv_w1p2_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=1.2u l=0.45u ng=2
.ends pmos_hv_w1p2_l0p45_f2

.subckt nand2 A B Y VDD VSS
XN1 Y A X VSS nmos_hv_w1p2_l0p45_f2
XN2 X B VSS VSS nmos_hv_w1p2_l0p45_f2
XP1 Y A VDD VDD pmos_hv_w1p2_l0p45_f2
XP2 Y B VDD VDD pmos_hv_w1p2_l0p45_f2
.ends nand2
