* Clock generator stub whose RSTI never rises

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB OPEN RSTIB PDB VDD VSS clock_stub
RSTUCK RSTI VSS 1k
.ends clock_generator
