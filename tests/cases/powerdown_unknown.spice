* Stand-in block with an instance of a subcircuit that the bench does not know on VDD, whose
* current an ammeter on the devices would miss
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends inv
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
XMN1 OUT CLK VL VSS sg13_hv_nmos w=0.5u l=0.45u
Xinv CLK CLKB VDD VSS inv
.ends ramp_gen
