* Bias stub that never starts

.include amp_stub_bias_model.spice

.subckt bias IBIAS PD PDB VDD VSS
Xstub IBIAS PD PDB VDD VSS bias_stub isink=0 icore=0
.ends bias
