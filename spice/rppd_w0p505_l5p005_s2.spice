* rppd_w0p505_l5p005_s2

.subckt rppd_w0p505_l5p005_s2 A B SUB
XR1 A N1 SUB rppd w=0.505u l=5.005u
XR2 N1 B SUB rppd w=0.505u l=5.005u
.ends rppd_w0p505_l5p005_s2
