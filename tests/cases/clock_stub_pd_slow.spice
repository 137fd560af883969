* Clock generator stub whose P2 falls 10.1 ns after PD

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_stub pd_delay=9.1n
.ends clock_generator
