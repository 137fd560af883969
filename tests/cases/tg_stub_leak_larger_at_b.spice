* Gate stub whose off current into B (4 pA) is larger than into A (2 pA)

.subckt tgate_hv_n0p3x0p45_p0p3x0p45 A B EN ENB VDD VSS
R1 A B r = {v(EN) > 1 ? 10k : 1e18}
RA A VSS 1T
RB B VSS 250G
.ends tgate_hv_n0p3x0p45_p0p3x0p45
