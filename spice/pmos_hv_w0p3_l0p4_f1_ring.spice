* pmos_hv_w0p3_l0p4_f1_ring

.subckt pmos_hv_w0p3_l0p4_f1 D G S B
XM1 D G S B sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends pmos_hv_w0p3_l0p4_f1

.subckt pmos_hv_w0p3_l0p4_f1_ring D G S B
X1 D G S B pmos_hv_w0p3_l0p4_f1
.ends pmos_hv_w0p3_l0p4_f1_ring
