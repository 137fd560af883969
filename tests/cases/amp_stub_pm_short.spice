* Amplifier stub with 59.6 degrees of phase margin

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub gm1=170u
.ends amplifier
