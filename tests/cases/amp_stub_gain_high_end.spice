* Amplifier stub with 8 dB less gain at 2.2 V out

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub gain_high=0.4 level=2.1
.ends amplifier
