* Bias stub that starts with PD

.include amp_stub_bias_model.spice

.subckt bias IBIAS PD PDB VDD VSS
Xstub IBIAS PD PDB VDD VSS bias_stub
.ends bias
