* Amplifier stub that draws 1.02 uA while PD and PDB are both low

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub iskew=1.02u
.ends amplifier
