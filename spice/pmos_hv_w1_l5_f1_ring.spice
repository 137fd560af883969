* pmos_hv_w1_l5_f1_ring

.subckt pmos_hv_w1_l5_f1 D G S B
XM1 D G S B sg13_hv_pmos w=1u l=5u ng=1
.ends pmos_hv_w1_l5_f1

.subckt pmos_hv_w1_l5_f1_ring D G S B
X1 D G S B pmos_hv_w1_l5_f1
.ends pmos_hv_w1_l5_f1_ring
