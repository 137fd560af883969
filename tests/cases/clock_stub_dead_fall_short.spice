* Clock generator stub with 0.95 ns of dead time at the falling edge

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_stub p1e_on=2.0n
.ends clock_generator
