* A MIM unit with m = 2, which ngspice can drop on a subcircuit (tests/staircase.rs)
.subckt block A B
XC1 A B cap_cmim w=3e-06 l=3e-06 m=1
XC2 A B cap_cmim w=3e-06 l=3e-06 m=2
.ends block
