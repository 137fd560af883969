* clock_generator

.subckt nmos_hv_w0p6_l0p45_f2 D G S B
XM1 D G S B sg13_hv_nmos w=0.6u l=0.45u ng=2
.ends nmos_hv_w0p6_l0p45_f2

.subckt pmos_hv_w1p2_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=1.2u l=0.45u ng=2
.ends pmos_hv_w1p2_l0p45_f2

.subckt inv_x1 A Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w0p6_l0p45_f2
XP1 Y A VDD VDD pmos_hv_w1p2_l0p45_f2
.ends inv_x1

.subckt nmos_hv_w1p2_l0p45_f2 D G S B
XM1 D G S B sg13_hv_nmos w=1.2u l=0.45u ng=2
.ends nmos_hv_w1p2_l0p45_f2

.subckt pmos_hv_w2p4_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=2.4u l=0.45u ng=2
.ends pmos_hv_w2p4_l0p45_f2

.subckt inv_x2 A Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w1p2_l0p45_f2
XP1 Y A VDD VDD pmos_hv_w2p4_l0p45_f2
.ends inv_x2

.subckt nmos_hv_w0p6_l1p8_f2 D G S B
XM1 D G S B sg13_hv_nmos w=0.6u l=1.8u ng=2
.ends nmos_hv_w0p6_l1p8_f2

.subckt pmos_hv_w0p6_l1p8_f2 D G S B
XM1 D G S B sg13_hv_pmos w=0.6u l=1.8u ng=2
.ends pmos_hv_w0p6_l1p8_f2

.subckt inv_delay A Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w0p6_l1p8_f2
XP1 Y A VDD VDD pmos_hv_w0p6_l1p8_f2
.ends inv_delay

.subckt nand2 A B Y VDD VSS
XN1 Y A X VSS nmos_hv_w1p2_l0p45_f2
XN2 X B VSS VSS nmos_hv_w1p2_l0p45_f2
XP1 Y A VDD VDD pmos_hv_w1p2_l0p45_f2
XP2 Y B VDD VDD pmos_hv_w1p2_l0p45_f2
.ends nand2

.subckt nor2 A B Y VDD VSS
XN1 Y A VSS VSS nmos_hv_w0p6_l0p45_f2
XN2 Y B VSS VSS nmos_hv_w0p6_l0p45_f2
XP1 X A VDD VDD pmos_hv_w2p4_l0p45_f2
XP2 Y B X VDD pmos_hv_w2p4_l0p45_f2
.ends nor2

.subckt pmos_hv_w0p6_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=0.6u l=0.45u ng=2
.ends pmos_hv_w0p6_l0p45_f2

.subckt dff_set D CK SET Q VDD VSS
XN1 CKN CK VSS VSS nmos_hv_w0p6_l0p45_f2
XP1 CKN CK VDD VDD pmos_hv_w1p2_l0p45_f2
XN2 SETN SET VSS VSS nmos_hv_w0p6_l0p45_f2
XP2 SETN SET VDD VDD pmos_hv_w1p2_l0p45_f2
XN3 M3 M2 VSS VSS nmos_hv_w0p6_l0p45_f2
XP3 M3 M2 VDD VDD pmos_hv_w1p2_l0p45_f2
XN4 M1 CK D VSS nmos_hv_w0p6_l0p45_f2
XP4 M1 CKN D VDD pmos_hv_w0p6_l0p45_f2
XN5 M2 M1 VSS VSS nmos_hv_w0p6_l0p45_f2
XN6 M2 SET VSS VSS nmos_hv_w0p6_l0p45_f2
XP5 MP SET VDD VDD pmos_hv_w2p4_l0p45_f2
XP6 M2 M1 MP VDD pmos_hv_w2p4_l0p45_f2
XN7 M1 CKN M3 VSS nmos_hv_w0p6_l0p45_f2
XP7 M1 CK M3 VDD pmos_hv_w0p6_l0p45_f2
XN8 S1 CKN M2 VSS nmos_hv_w0p6_l0p45_f2
XP8 S1 CK M2 VDD pmos_hv_w0p6_l0p45_f2
XN9 Q S1 SN VSS nmos_hv_w1p2_l0p45_f2
XN10 SN SETN VSS VSS nmos_hv_w1p2_l0p45_f2
XP9 Q S1 VDD VDD pmos_hv_w1p2_l0p45_f2
XP10 Q SETN VDD VDD pmos_hv_w1p2_l0p45_f2
XN11 S2 Q VSS VSS nmos_hv_w0p6_l0p45_f2
XP11 S2 Q VDD VDD pmos_hv_w1p2_l0p45_f2
XN12 S1 CK S2 VSS nmos_hv_w0p6_l0p45_f2
XP12 S1 CKN S2 VDD pmos_hv_w0p6_l0p45_f2
.ends dff_set

.subckt clock_generator CLK RST PD P1 P1B P1E P1EB P2 P2B P2E P2EB RSTI RSTIB PDB VDD VSS
X1 PD PDB VDD VSS inv_x1
X2 CLK PDB CKIN VDD VSS nand2
X3 CKIN CKI VDD VSS inv_x1
X4 RST PD SETN VDD VSS nor2
X5 SETN SET VDD VSS inv_x1
X6 SET CKI SET Q VDD VSS dff_set
X7 Q RSTIB VDD VSS inv_x2
X8 RSTIB RSTI VDD VSS inv_x2
X9 CKIN RSTI X VDD VSS nor2
X10 X XN VDD VSS inv_x1
X11 X F2 N1 VDD VSS nor2
X12 N1 P1EB VDD VSS inv_x2
X13 P1EB P1E VDD VSS inv_x2
X14 P1E C1 VDD VSS inv_delay
X15 C1 D1 VDD VSS inv_delay
X16 D1 P1B VDD VSS inv_x2
X17 P1B P1 VDD VSS inv_x2
X18 P1 E1 VDD VSS inv_delay
X19 E1 F1 VDD VSS inv_delay
X20 XN F1 N2 VDD VSS nor2
X21 N2 P2EB VDD VSS inv_x2
X22 P2EB P2E VDD VSS inv_x2
X23 P2E C2 VDD VSS inv_delay
X24 C2 D2 VDD VSS inv_delay
X25 D2 P2B VDD VSS inv_x2
X26 P2B P2 VDD VSS inv_x2
X27 P2 E2 VDD VSS inv_delay
X28 E2 F2 VDD VSS inv_delay
.ends clock_generator
