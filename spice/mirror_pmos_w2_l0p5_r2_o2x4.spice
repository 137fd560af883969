* mirror_pmos_w2_l0p5_r2_o2x4

.subckt mirror_pmos_w2_l0p5_r2_o2x4 IN OUT1 OUT2 S B
XO2_1 OUT2 IN S B sg13_hv_pmos w=4u l=0.5u ng=2
XR1 IN IN S B sg13_hv_pmos w=4u l=0.5u ng=2
XO1_1 OUT1 IN S B sg13_hv_pmos w=4u l=0.5u ng=2
XO2_2 OUT2 IN S B sg13_hv_pmos w=4u l=0.5u ng=2
XO2_3 OUT2 IN S B sg13_hv_pmos w=4u l=0.5u ng=2
XO1_2 OUT1 IN S B sg13_hv_pmos w=4u l=0.5u ng=2
XR2 IN IN S B sg13_hv_pmos w=4u l=0.5u ng=2
XO2_4 OUT2 IN S B sg13_hv_pmos w=4u l=0.5u ng=2
XD1 S S S B sg13_hv_pmos w=2u l=0.5u ng=1
XD2 S S S B sg13_hv_pmos w=2u l=0.5u ng=1
.ends mirror_pmos_w2_l0p5_r2_o2x4
