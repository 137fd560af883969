* A MIM unit whose length has an exponent marker and no digits after it (tests/staircase.rs)
.subckt block A B
XC1 A B cap_cmim w=3e-06 l=3e-06 m=1
XC2 A B cap_cmim w=3e-06 l=3e m=1
.ends block
