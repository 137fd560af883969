* Stand-in extraction wrapped in the block: the layout's ports in its own order, placed as xlayout
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
Xlayout VDD VSS VL VH CLK RST PD OUT ramp_gen_layout
.ends ramp_gen
.subckt ramp_gen_layout VDD VSS VL VH CLK RST PD OUT
XM1 OUT CLK VDD VDD sg13_hv_pmos w=1u l=0.45u
XM2 OUT CLK VH VSS sg13_hv_nmos w=0.5u l=0.45u
C5 VDD VSS 2f
.ends ramp_gen_layout
