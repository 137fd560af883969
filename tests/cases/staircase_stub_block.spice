* A stand-in for ramp_gen, for the bench's runner with a fake ngspice (tests/staircase.rs)
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
XM1 OUT CLK VSS VSS sg13_hv_nmos w=1e-06 l=5e-07 as=2e-13 ad=1e-13 ps=1e-06 pd=1e-06
XM2 OUT CLK VSS VSS sg13_hv_nmos w=1e-06 l=5e-07 as=2e-13 ad=1e-13 ps=1e-06 pd=1e-06
.ends ramp_gen
