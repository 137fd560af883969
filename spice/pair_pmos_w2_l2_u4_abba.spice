* pair_pmos_w2_l2_u4_abba

.subckt pair_pmos_w2_l2_u4_abba DA DB GA GB S B
XA1 DA GA S B sg13_hv_pmos w=4u l=2u ng=2
XB1 DB GB S B sg13_hv_pmos w=4u l=2u ng=2
XB2 DB GB S B sg13_hv_pmos w=4u l=2u ng=2
XA2 DA GA S B sg13_hv_pmos w=4u l=2u ng=2
XA3 DA GA S B sg13_hv_pmos w=4u l=2u ng=2
XB3 DB GB S B sg13_hv_pmos w=4u l=2u ng=2
XB4 DB GB S B sg13_hv_pmos w=4u l=2u ng=2
XA4 DA GA S B sg13_hv_pmos w=4u l=2u ng=2
XD1 S S S B sg13_hv_pmos w=2u l=2u ng=1
XD2 S S S B sg13_hv_pmos w=2u l=2u ng=1
.ends pair_pmos_w2_l2_u4_abba
