* Gate stub, 30 kOhm at 1.00 V and 20 kOhm at 1.25 V

.subckt tgate_hv_n0p3x0p45_p0p3x0p45 A B EN ENB VDD VSS
R1 A B r = {30k - 40k * ((v(A) + v(B)) / 2 - 1.0)}
.ends tgate_hv_n0p3x0p45_p0p3x0p45
