* MIM units on two net pairs, one of unequal sizes, a unit with both plates on VSS, and a MOS with
* every terminal on VSS (tests/staircase.rs)
.subckt block A B SUM OUT VSS
XM1 OUT SUM VSS VSS sg13_hv_nmos w=1e-06 l=5e-07 as=2e-13 ad=1e-13 ps=1e-06 pd=1e-06
XC1 A B cap_cmim w=3e-06 l=3e-06 m=1
XC2 SUM OUT cap_cmim w=3e-06 l=3e-06 m=1
XC3 A B cap_cmim w=3e-06 l=3e-06 m=1
XC4 VSS VSS cap_cmim w=3e-06 l=3e-06 m=1
XC5 SUM OUT cap_cmim w=2e-06
+ l=5e-06 m=1
XC6 A B cap_cmim w=3u l=3u
XC7 B A cap_cmim w=3e-06 l=3e-06 m=1
C1 OUT VSS 1e-15
XM2 OUT SUM VSS VSS sg13_hv_nmos w=1e-06 l=5e-07 as=2e-13 ad=1e-13 ps=1e-06 pd=1e-06
XM3 VSS VSS VSS VSS sg13_hv_nmos w=1e-06 l=5e-07 as=2e-13 ad=1e-13 ps=1e-06 pd=1e-06
.ends block
