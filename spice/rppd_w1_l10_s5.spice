* rppd_w1_l10_s5

.subckt rppd_w1_l10_s5 A B SUB
XR1 A N1 SUB rppd w=1u l=10u
XR2 N1 N2 SUB rppd w=1u l=10u
XR3 N2 N3 SUB rppd w=1u l=10u
XR4 N3 N4 SUB rppd w=1u l=10u
XR5 N4 B SUB rppd w=1u l=10u
.ends rppd_w1_l10_s5
