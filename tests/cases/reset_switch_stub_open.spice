* Reset switch stub that conducts nothing

.subckt tgate_hv_n1x0p45_p1x0p45 A B EN ENB VDD VSS
CA A VSS 1f
CB B VSS 1f
.ends tgate_hv_n1x0p45_p1x0p45
