* Amplifier stub whose follower is 0.51 mV off

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub vos=0.615m
.ends amplifier
