* Amplifier stub with 69.96 dB of gain

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub gain_low=0.328 gain_high=0.328
.ends amplifier
