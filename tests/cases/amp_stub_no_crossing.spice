* Amplifier stub whose loop gain stays under one

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub gm1=10n
.ends amplifier
