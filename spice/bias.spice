* bias

.subckt pmos_hv_w1_l0p5_f2 D G S B
XM1 D G S B sg13_hv_pmos w=1u l=0.5u ng=2
.ends pmos_hv_w1_l0p5_f2

.subckt pmos_hv_w1_l0p5_f2_ring D G S B
X1 D G S B pmos_hv_w1_l0p5_f2
.ends pmos_hv_w1_l0p5_f2_ring

.subckt mirror_pmos_w2_l2_r1_o1 IN OUT1 S B
XR1 IN IN S B sg13_hv_pmos w=4u l=2u ng=2
XO1_1 OUT1 IN S B sg13_hv_pmos w=4u l=2u ng=2
XD1 S S S B sg13_hv_pmos w=2u l=2u ng=1
XD2 S S S B sg13_hv_pmos w=2u l=2u ng=1
.ends mirror_pmos_w2_l2_r1_o1

.subckt pmos_hv_w0p3_l20_f1 D G S B
XM1 D G S B sg13_hv_pmos w=0.3u l=20u ng=1
.ends pmos_hv_w0p3_l20_f1

.subckt pmos_hv_w0p3_l20_f1_ring D G S B
X1 D G S B pmos_hv_w0p3_l20_f1
.ends pmos_hv_w0p3_l20_f1_ring

.subckt mirror_nmos_w4_l2_r1_o2x1 IN OUT1 OUT2 S B
XO1_1 OUT1 IN S B sg13_hv_nmos w=8u l=2u ng=2
XR1 IN IN S B sg13_hv_nmos w=8u l=2u ng=2
XO2_1 OUT2 IN S B sg13_hv_nmos w=8u l=2u ng=2
XO1_2 OUT1 IN S B sg13_hv_nmos w=8u l=2u ng=2
XD1 S S S B sg13_hv_nmos w=4u l=2u ng=1
XD2 S S S B sg13_hv_nmos w=4u l=2u ng=1
.ends mirror_nmos_w4_l2_r1_o2x1

.subckt nmos_hv_w32_l2_f8 D G S B
XM1 D G S B sg13_hv_nmos w=32u l=2u ng=8
.ends nmos_hv_w32_l2_f8

.subckt nmos_hv_w32_l2_f8_ring D G S B
X1 D G S B nmos_hv_w32_l2_f8
.ends nmos_hv_w32_l2_f8_ring

.subckt rppd_w0p5_l9_s4 A B SUB
XR1 A N1 SUB rppd w=0.5u l=9u
XR2 N1 N2 SUB rppd w=0.5u l=9u
XR3 N2 N3 SUB rppd w=0.5u l=9u
XR4 N3 B SUB rppd w=0.5u l=9u
.ends rppd_w0p5_l9_s4

.subckt nmos_hv_w1_l0p5_f2 D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.5u ng=2
.ends nmos_hv_w1_l0p5_f2

.subckt nmos_hv_w1_l0p5_f2_ring D G S B
X1 D G S B nmos_hv_w1_l0p5_f2
.ends nmos_hv_w1_l0p5_f2_ring

.subckt bias IBIAS PD PDB VDD VSS
X1 VP PDB VDD VDD pmos_hv_w1_l0p5_f2_ring
X2 VP VN VDD VDD mirror_pmos_w2_l2_r1_o1
X3 SX PD VDD VDD pmos_hv_w0p3_l20_f1_ring
X4 VN IBIAS SX VSS VSS mirror_nmos_w4_l2_r1_o2x1
X5 VP VN RS VSS nmos_hv_w32_l2_f8_ring
X6 RS VSS VSS rppd_w0p5_l9_s4
X7 VP SX SN VSS nmos_hv_w1_l0p5_f2_ring
X8 SN PDB VSS VSS nmos_hv_w1_l0p5_f2_ring
X9 VN PD VSS VSS nmos_hv_w1_l0p5_f2_ring
X10 SX PD VSS VSS nmos_hv_w1_l0p5_f2_ring
.ends bias
