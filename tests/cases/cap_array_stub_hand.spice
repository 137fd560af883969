* Array stub with ideal capacitors, Cs 28 fF and Ci 7200 fF

.subckt cap_array_u3_29x18_cs2_d8 A B SUM OUT VSS
CS B A 20f
CS2 A B 8f
CI SUM OUT 7200f
CA A VSS 5f
CB B VSS 3f
CSUM SUM VSS 40f
COUT OUT VSS 90f
CAS A SUM 0.5f
CBO B OUT 0.7f
.ends cap_array_u3_29x18_cs2_d8
