* Bias stub that runs at its operating point but stays off after power-down

.include amp_stub_bias_model.spice

.subckt bias IBIAS PD PDB VDD VSS
Xstub IBIAS PD PDB VDD VSS bias_stub rdelay=1meg cdelay=1n
.ends bias
