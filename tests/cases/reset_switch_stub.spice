* Reset switch stub, 3.4 kOhm at 1.00 V rising to 12.4 kOhm at 2.00 V

.subckt tgate_hv_n1x0p45_p1x0p45 A B EN ENB VDD VSS
R1 A B r = {3.4k + 9k * ((v(A) + v(B)) / 2 - 1.0)}
.ends tgate_hv_n1x0p45_p1x0p45
