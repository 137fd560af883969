* Hand-sum case for the extraction tests, written in KLayout-PEX style
* C(A,B) = 0.25 + 0.125 + 0.03 = 0.405 fF; every capacitor = 12.905 fF
.subckt hand_sum A B SUM OUT VSS
X$1 SUM OUT cap_cmim w=3e-06 l=3e-06 m=1
X$2 B A cap_cmim w=3e-06 l=3e-06 m=1
Cext_1 A B 0.25f
Cext_2 B A 0.125f
Cext_3 A B 30a
Cext_4 SUM OUT 4.5f
Cext_5 OUT VSS 2f $ **FLOATING
Cext_6 A sub! 1f ; to the substrate
cext_7 B SUM 0.005p
.ends hand_sum
