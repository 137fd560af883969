* Clock generator stub that releases its reset as PD falls, so P2 rises again before CLK falls

.include clock_stub_model.spice

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
Xstub CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS clock_stub pd_retime=0
.ends clock_generator
