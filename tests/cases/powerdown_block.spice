* Stand-in block for the ammeters of benches/powerdown.py: a PMOS with source and bulk on VDD,
* an NMOS on VL (written in lower case), a MIM unit on VH and one between inner nets, a resistor
* on VH, and a parasitic capacitor to VDD; inv, outside the block, is left alone
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends inv
.subckt ramp_gen VL VH CLK RST PD OUT VDD VSS
XMP1 OUT CLK VDD VDD sg13_hv_pmos w=1u l=0.45u
+ ng=1 m=1
XMN1 OUT CLK vl VSS sg13_hv_nmos w=0.5u l=0.45u
XC1 OUT VSS cap_cmim w=5u l=5u
XC2 VH OUT cap_cmim w=4u l=4u
XR1 VH N1 VSS rppd w=0.5u l=2u
C1 OUT VDD 1.5f
.ends ramp_gen
