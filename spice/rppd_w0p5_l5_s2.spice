* rppd_w0p5_l5_s2

.subckt rppd_w0p5_l5_s2 A B SUB
XR1 A N1 SUB rppd w=0.5u l=5u
XR2 N1 B SUB rppd w=0.5u l=5u
.ends rppd_w0p5_l5_s2
