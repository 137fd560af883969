* Clock generator stub that releases RSTI 0.1 ns before the falling CLK edge at 3.3 V

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_stub early=1.32 rsti_release=0.1n
.ends clock_generator
