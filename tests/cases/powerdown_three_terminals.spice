* Stand-in block with a PMOS written with three terminals before its model
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
XMP1 OUT CLK VDD sg13_hv_pmos w=1u l=0.45u
.ends ramp_gen
