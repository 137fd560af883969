* Bias stub that starts but sinks only 2 uA, a fifth of its current

.include amp_stub_bias_model.spice

.subckt bias IBIAS PD PDB VDD VSS
Xstub IBIAS PD PDB VDD VSS bias_stub isink=2u icore=2u
.ends bias
