* Clock generator stub whose P2 rises 28 ns after CLK, after PD rises

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_stub p2_on=28n
.ends clock_generator
