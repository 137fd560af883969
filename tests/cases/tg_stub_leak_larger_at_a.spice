* Gate stub whose off current into A (8 pA) is larger than into B (1 pA)

.subckt tgate_hv_n0p3x0p45_p0p3x0p45 A B EN ENB VDD VSS
R1 A B r = {v(EN) > 1 ? 10k : 1e18}
RA A VSS 250G
RB B VSS 1T
.ends tgate_hv_n0p3x0p45_p0p3x0p45
