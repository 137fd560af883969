* A MIM unit line with one net (tests/staircase.rs)
.subckt block A B
XC1 A B cap_cmim w=3e-06 l=3e-06 m=1
XC2 A cap_cmim w=3e-06 l=3e-06 m=1
.ends block
