* nor2

.subckt nmos_hv_w0p6_l0p45_f2 D G S B
XM1 D G S B sg13_hv_nmos w=0.6u l=0.45u ng=2
.ends nmos_hv_w0p6_l0p45_f2

.subckt pmos_hv_w2p4_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=2.4u l=0.45u ng=2
.ends pmos_hv_w2p4_l0p45_f2

.subckt nor2 A B Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w0p6_l0p45_f2
XN2 Y B VSS VSS nmos_hv_w0p6_l0p45_f2
XP1 X A VDD VDD pmos_hv_w2p4_l0p45_f2
XP2 Y B X VDD pmos_hv_w2p4_l0p45_f2
.ends nor2
