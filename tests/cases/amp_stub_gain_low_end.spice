* Amplifier stub with 6 dB less gain at 0.8 V out

.include amp_stub_model.spice

.subckt amplifier INP INN OUT IBIAS PD PDB VDD VSS
Xstub INP INN OUT IBIAS PD PDB VDD VSS amp_stub gain_low=0.5 level=0.9
.ends amplifier
