* Bias stub that reaches half its current 0.104 us after PD falls

.include amp_stub_bias_model.spice

.subckt bias IBIAS PD PDB VDD VSS
Xstub IBIAS PD PDB VDD VSS bias_stub rdelay=30k cdelay=5p
.ends bias
