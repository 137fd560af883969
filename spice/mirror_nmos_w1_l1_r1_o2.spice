* mirror_nmos_w1_l1_r1_o2

.subckt mirror_nmos_w1_l1_r1_o2 IN OUT1 S B
XO1_1 OUT1 IN S B sg13_hv_nmos w=2u l=1u ng=2
XR1 IN IN S B sg13_hv_nmos w=2u l=1u ng=2
XO1_2 OUT1 IN S B sg13_hv_nmos w=2u l=1u ng=2
XD1 S S S B sg13_hv_nmos w=1u l=1u ng=1
XD2 S S S B sg13_hv_nmos w=1u l=1u ng=1
.ends mirror_nmos_w1_l1_r1_o2
