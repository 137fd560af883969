* pair_pmos_w0p425_l1p005_u2_abba

.subckt pair_pmos_w0p425_l1p005_u2_abba DA DB GA GB S B
XA1 DA GA S B sg13_hv_pmos w=0.85u l=1.005u ng=2
XB1 DB GB S B sg13_hv_pmos w=0.85u l=1.005u ng=2
XB2 DB GB S B sg13_hv_pmos w=0.85u l=1.005u ng=2
XA2 DA GA S B sg13_hv_pmos w=0.85u l=1.005u ng=2
XD1 S S S B sg13_hv_pmos w=0.425u l=1.005u ng=1
XD2 S S S B sg13_hv_pmos w=0.425u l=1.005u ng=1
.ends pair_pmos_w0p425_l1p005_u2_abba
