* Amplifier stub with an input offset of -0.3 mV

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub vos=-0.3m
.ends amplifier
