* pmos_hv_w4_l0p4_f4_ring

.subckt pmos_hv_w4_l0p4_f4 D G S B
XM1 D G S B sg13_hv_pmos w=4u l=0.4u ng=4
.ends pmos_hv_w4_l0p4_f4

.subckt pmos_hv_w4_l0p4_f4_ring D G S B
X1 D G S B pmos_hv_w4_l0p4_f4
.ends pmos_hv_w4_l0p4_f4_ring
