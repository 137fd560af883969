* pmos_hv_w1p275_l0p405_f3_ring

.subckt pmos_hv_w1p275_l0p405_f3 D G S B
XM1 D G S B sg13_hv_pmos w=1.275u l=0.405u ng=3
.ends pmos_hv_w1p275_l0p405_f3

.subckt pmos_hv_w1p275_l0p405_f3_ring D G S B
X1 D G S B pmos_hv_w1p275_l0p405_f3
.ends pmos_hv_w1p275_l0p405_f3_ring
