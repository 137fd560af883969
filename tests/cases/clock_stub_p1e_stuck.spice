* Clock generator stub with P1E stuck low

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B OPEN P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_stub
RSTUCK P1E VSS 1k
.ends clock_generator
