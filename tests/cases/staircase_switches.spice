* The switches of ramp_gen as instances, for the ideal-switch comparison (tests/staircase.rs)
.subckt tgate_hv_n0p3x0p45_p0p3x0p45 A B EN ENB VDD VSS
XN B EN A VSS sg13_hv_nmos w=3e-07 l=4.5e-07
XP B ENB A VDD sg13_hv_pmos w=3e-07 l=4.5e-07
.ends tgate_hv_n0p3x0p45_p0p3x0p45
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
Xs1 VH A P1 P1B VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
Xs2 VL A P2 P2B VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
Xs3 VL B P1E P1EB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
Xs4 SUM B P2E P2EB VDD VSS tgate_hv_n0p3x0p45_p0p3x0p45
Xreset SUM OUT RSTI RSTIB VDD VSS tgate_hv_n1x0p45_p1x0p45
.ends ramp_gen
