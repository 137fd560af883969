* Amplifier stub that draws 251 uA with its bias

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub iamp=231u
.ends amplifier
