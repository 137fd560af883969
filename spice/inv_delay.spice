* inv_delay

.subckt nmos_hv_w0p6_l1p8_f2 D G S B
XM1 D G S B sg13_hv_nmos w=0.6u l=1.8u ng=2
.ends nmos_hv_w0p6_l1p8_f2

.subckt pmos_hv_w0p6_l1p8_f2 D G S B
XM1 D G S B sg13_hv_pmos w=0.6u l=1.8u ng=2
.ends pmos_hv_w0p6_l1p8_f2

.subckt inv_delay A Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w0p6_l1p8_f2
XP1 Y A VDD VDD pmos_hv_w0p6_l1p8_f2
.ends inv_delay
