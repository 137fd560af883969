* Clock generator stub whose P2E rises once and never falls

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B EARLY P2EB RSTI RSTIB PDB VDD VSS clock_stub

* keep the highest level that P2E has reached
BPEAK VSS PEAK I = max(0, v(EARLY) - v(PEAK))
CPEAK PEAK VSS 1p
RPEAK PEAK VSS 1T
BP2E P2E VSS V = v(PEAK)
.ends clock_generator
