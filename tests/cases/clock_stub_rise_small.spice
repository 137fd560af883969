* Clock generator stub with 1.5 ns of dead time at the rising edge and 2.05 ns at the falling one

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_stub p2e_on=2.7n
.ends clock_generator
