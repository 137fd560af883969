* Bias stub whose PD edge couples a spike of about 16 uA into the bias line before it starts

.include amp_stub_bias_model.spice

.subckt bias IBIAS PD PDB VDD VSS
Xstub IBIAS PD PDB VDD VSS bias_stub rdelay=30k cdelay=5p cglitch=5f
.ends bias
