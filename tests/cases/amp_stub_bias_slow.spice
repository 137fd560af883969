* Bias stub that reaches half its current 1.013 us after PD falls

.include amp_stub_bias_model.spice

.subckt bias IBIAS PD PDB VDD VSS
Xstub IBIAS PD PDB VDD VSS bias_stub rdelay=292.3k cdelay=5p
.ends bias
