* Magic-style case for cap_array_u3_3x3_cs1_d0, written for the extraction tests
* Pins in cell order: label0x VSS, label1x B, label2x A, label3x OUT, label4x SUM

.subckt flat
X0 label4x label3x cap_cmim l=3u w=3u
X1 label0x label0x cap_cmim l=3u w=3u
X2 label4x label3x cap_cmim l=3u w=3u
X3 label0x label0x cap_cmim l=3u w=3u
X4 label0x label0x cap_cmim l=3u w=3u
X5 label0x label0x cap_cmim l=3u w=3u
X6 label0x label0x cap_cmim l=3u w=3u
X7 label1x label2x cap_cmim l=3u w=3u
X8 label0x label0x cap_cmim l=3u w=3u
X9 label0x label0x cap_cmim l=3u w=3u
X10 label0x label0x cap_cmim l=3u w=3u
X11 label0x label0x cap_cmim l=3u w=3u
X12 label4x label3x cap_cmim l=3u w=3u
X13 label0x label0x cap_cmim l=3u w=3u
X14 label4x label3x cap_cmim l=3u w=3u
X15 label0x label0x cap_cmim l=3u w=3u
X16 label0x label0x cap_cmim l=3u w=3u
X17 label4x label3x cap_cmim l=3u w=3u
X18 label4x label3x cap_cmim l=3u w=3u
X19 label0x label0x cap_cmim l=3u w=3u
X20 label0x label0x cap_cmim l=3u w=3u
X21 label0x label0x cap_cmim l=3u w=3u
X22 label4x label3x cap_cmim l=3u w=3u
X23 label0x label0x cap_cmim l=3u w=3u
X24 label4x label3x cap_cmim l=3u w=3u
C0 label4x label3x 5.5f
C1 label2x label1x 0.15f
C2 label1x label2x 0.04f
C3 label3x label0x 7f
C4 label2x label3x 2f
C5 label4x sub 1.25f $ **FLOATING
C6 label0x sub 13.5f $ **FLOATING
.ends
