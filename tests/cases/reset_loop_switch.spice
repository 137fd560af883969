* Reset switch stub, 3.4 kOhm while EN is above ENB and open otherwise

.subckt tgate_hv_n1x0p45_p1x0p45 A B EN ENB VDD VSS
+ ron=3.4k
BON A B I = v(A, B) / {ron} * (1 + tanh(v(EN, ENB) / 0.1)) / 2
.ends tgate_hv_n1x0p45_p1x0p45
