* Array stub whose Cs/Ci is 0.37 % above 1/256

.subckt cap_array_u3_29x18_cs2_d8 A B SUM OUT VSS
CS B A 28.1036f
CI SUM OUT 7168f
.ends cap_array_u3_29x18_cs2_d8
