* Amplifier stub with 59.4 degrees of phase margin in the reset loop

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub gm1=160u
.ends amplifier
