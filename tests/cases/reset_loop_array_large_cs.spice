* Array stub with Cs of 2 pF, which would load SUM if its plates were not both on VL

.subckt cap_array_u3_29x18_cs2_d8 A B SUM OUT VSS
CS B A 2p
CI SUM OUT 7168f
CA A VSS 60f
CSUM SUM VSS 50f
COUT OUT VSS 100f
.ends cap_array_u3_29x18_cs2_d8
