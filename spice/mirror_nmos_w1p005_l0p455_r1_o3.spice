* mirror_nmos_w1p005_l0p455_r1_o3

.subckt mirror_nmos_w1p005_l0p455_r1_o3 IN OUT1 S B
XO1_1 OUT1 IN S B sg13_hv_nmos w=2.01u l=0.455u ng=2
XR1 IN IN S B sg13_hv_nmos w=2.01u l=0.455u ng=2
XO1_2 OUT1 IN S B sg13_hv_nmos w=2.01u l=0.455u ng=2
XO1_3 OUT1 IN S B sg13_hv_nmos w=2.01u l=0.455u ng=2
XD1 S S S B sg13_hv_nmos w=1.005u l=0.455u ng=1
XD2 S S S B sg13_hv_nmos w=1.005u l=0.455u ng=1
.ends mirror_nmos_w1p005_l0p455_r1_o3
