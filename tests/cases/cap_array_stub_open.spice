* Array stub without Cs

.subckt cap_array_u3_29x18_cs2_d8 A B SUM OUT VSS
CA A VSS 5f
CB B VSS 3f
CI SUM OUT 7168f
.ends cap_array_u3_29x18_cs2_d8
