* Stand-in block with no device on VDD, VH or VL: only the parasitic capacitor touches VDD
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
XMN1 OUT CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u
C1 OUT VDD 1.5f
.ends ramp_gen
