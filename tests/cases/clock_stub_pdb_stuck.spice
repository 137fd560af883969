* Clock generator stub whose PDB stays high

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB OPEN VDD VSS clock_stub
RSTUCK PDB VDD 1k
.ends clock_generator
