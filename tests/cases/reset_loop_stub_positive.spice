* Amplifier stub with its inputs swapped, so that the follower has positive feedback

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INN INP OUT IBIAS PD PDB VDD VSS amp_stub
.ends amplifier
