* Reset switch stub that never conducts

.subckt tgate_hv_n1x0p45_p1x0p45 A B EN ENB VDD VSS
CGATE A B 1f
.ends tgate_hv_n1x0p45_p1x0p45
