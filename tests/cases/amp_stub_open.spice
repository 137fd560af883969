* Amplifier stub with OUT left open

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN DRIVE IBIAS PD PDB VDD VSS amp_stub
.ends amplifier
