* pair_pmos_w1_l0p5_u2_cc

.subckt pair_pmos_w1_l0p5_u2_cc DA DB GA GB S B
XA1 DA GA S B sg13_hv_pmos w=2u l=0.5u ng=2
XB1 DB GB S B sg13_hv_pmos w=2u l=0.5u ng=2
XB2 DB GB S B sg13_hv_pmos w=2u l=0.5u ng=2
XA2 DA GA S B sg13_hv_pmos w=2u l=0.5u ng=2
XD1 S S S B sg13_hv_pmos w=1u l=0.5u ng=1
XD2 S S S B sg13_hv_pmos w=1u l=0.5u ng=1
XD3 S S S B sg13_hv_pmos w=1u l=0.5u ng=1
XD4 S S S B sg13_hv_pmos w=1u l=0.5u ng=1
.ends pair_pmos_w1_l0p5_u2_cc
