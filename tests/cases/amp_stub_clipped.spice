* Amplifier stub whose output clips at 2.15 V

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub swing=22.4m
.ends amplifier
