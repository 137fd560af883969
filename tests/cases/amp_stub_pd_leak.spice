* Amplifier stub that leaks 1.02 uA in power-down

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub ipd=1.02u
.ends amplifier
