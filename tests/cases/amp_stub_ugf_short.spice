* Amplifier stub whose loop crosses unity at 19.9 MHz

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub gm1=73u
.ends amplifier
