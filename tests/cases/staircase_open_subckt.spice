* A subcircuit without its .ends (tests/staircase.rs)
.subckt block OUT G VSS
XA1 OUT G VSS VSS sg13_hv_nmos w=1e-06 l=5e-07 as=2e-13 ad=1e-13 ps=1e-06 pd=1e-06
XA2 OUT G VSS VSS sg13_hv_nmos w=1e-06 l=5e-07 as=2e-13 ad=1e-13 ps=1e-06 pd=1e-06
XA3 VSS G OUT VSS sg13_hv_nmos w=1e-06 l=5e-07
+ as=3e-13 ad=4e-13 ps=1e-06 pd=1e-06
XB OUT G VSS VSS sg13_hv_nmos w=2e-06 l=5e-07 as=2e-13 ad=1e-13
XC OUT VSS VSS VSS sg13_hv_nmos w=1e-06 l=5e-07 as=2e-13 ad=1e-13
C1 OUT VSS 1e-15
