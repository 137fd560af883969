* amplifier

.subckt pmos_hv_w1_l0p5_f2 D G S B
XM1 D G S B sg13_hv_pmos w=1u l=0.5u ng=2
.ends pmos_hv_w1_l0p5_f2

.subckt pmos_hv_w1_l0p5_f2_ring D G S B
X1 D G S B pmos_hv_w1_l0p5_f2
.ends pmos_hv_w1_l0p5_f2_ring

.subckt mirror_pmos_w2_l1_r1_o3x13 IN OUT1 OUT2 S B
XO2_1 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_2 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_3 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_4 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_5 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO1_1 OUT1 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_6 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO1_2 OUT1 IN S B sg13_hv_pmos w=4u l=1u ng=2
XR1 IN IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_7 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_8 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO1_3 OUT1 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_9 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_10 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_11 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_12 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XO2_13 OUT2 IN S B sg13_hv_pmos w=4u l=1u ng=2
XD1 S S S B sg13_hv_pmos w=2u l=1u ng=1
XD2 S S S B sg13_hv_pmos w=2u l=1u ng=1
.ends mirror_pmos_w2_l1_r1_o3x13

.subckt mirror_nmos_w9_l6_r2_o2 IN OUT1 S B
XR1 IN IN S B sg13_hv_nmos w=18u l=6u ng=2
XO1_1 OUT1 IN S B sg13_hv_nmos w=18u l=6u ng=2
XO1_2 OUT1 IN S B sg13_hv_nmos w=18u l=6u ng=2
XR2 IN IN S B sg13_hv_nmos w=18u l=6u ng=2
XD1 S S S B sg13_hv_nmos w=9u l=6u ng=1
XD2 S S S B sg13_hv_nmos w=9u l=6u ng=1
.ends mirror_nmos_w9_l6_r2_o2

.subckt pair_pmos_w18p75_l1p5_u4_cc DA DB GA GB S B
XA1 DA GA S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XB1 DB GB S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XB2 DB GB S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XA2 DA GA S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XB3 DB GB S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XA3 DA GA S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XA4 DA GA S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XB4 DB GB S B sg13_hv_pmos w=37.5u l=1.5u ng=2
XD1 S S S B sg13_hv_pmos w=18.75u l=1.5u ng=1
XD2 S S S B sg13_hv_pmos w=18.75u l=1.5u ng=1
XD3 S S S B sg13_hv_pmos w=18.75u l=1.5u ng=1
XD4 S S S B sg13_hv_pmos w=18.75u l=1.5u ng=1
.ends pair_pmos_w18p75_l1p5_u4_cc

.subckt nmos_hv_w1_l0p5_f2 D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.5u ng=2
.ends nmos_hv_w1_l0p5_f2

.subckt nmos_hv_w1_l0p5_f2_ring D G S B
X1 D G S B nmos_hv_w1_l0p5_f2
.ends nmos_hv_w1_l0p5_f2_ring

.subckt nmos_hv_w26_l0p5_f4 D G S B
XM1 D G S B sg13_hv_nmos w=26u l=0.5u ng=4
.ends nmos_hv_w26_l0p5_f4

.subckt nmos_hv_w26_l0p5_f4_ring D G S B
X1 D G S B nmos_hv_w26_l0p5_f4
.ends nmos_hv_w26_l0p5_f4_ring

.subckt rppd_w1_l11_s4 A B SUB
XR1 A N1 SUB rppd w=1u l=11u
XR2 N1 N2 SUB rppd w=1u l=11u
XR3 N2 N3 SUB rppd w=1u l=11u
XR4 N3 B SUB rppd w=1u l=11u
.ends rppd_w1_l11_s4

.subckt mim_w30_l30 TOP BOT
XC1 TOP BOT cap_cmim w=30u l=30u
.ends mim_w30_l30

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
X1 IBIAS PDB VDD VDD pmos_hv_w1_l0p5_f2_ring
X2 IBIAS TAIL OUT VDD VDD mirror_pmos_w2_l1_r1_o3x13
X3 D1 X VSS VSS mirror_nmos_w9_l6_r2_o2
X4 D1 X INN INP TAIL TAIL pair_pmos_w18p75_l1p5_u4_cc
X5 X PD VSS VSS nmos_hv_w1_l0p5_f2_ring
X6 OUT X VSS VSS nmos_hv_w26_l0p5_f4_ring
X7 X XR VSS rppd_w1_l11_s4
X8 XR OUT mim_w30_l30
.ends amplifier
