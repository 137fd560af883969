* dff_set

.subckt nmos_hv_w0p6_l0p45_f2 D G S B
XM1 D G S B sg13_hv_nmos w=0.6u l=0.45u ng=2
.ends nmos_hv_w0p6_l0p45_f2

.subckt nmos_hv_w1p2_l0p45_f2 D G S B
XM1 D G S B sg13_hv_nmos w=1.2u l=0.45u ng=2
.ends nmos_hv_w1p2_l0p45_f2

.subckt pmos_hv_w1p2_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=1.2u l=0.45u ng=2
.ends pmos_hv_w1p2_l0p45_f2

.subckt pmos_hv_w0p6_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=0.6u l=0.45u ng=2
.ends pmos_hv_w0p6_l0p45_f2

.subckt pmos_hv_w2p4_l0p45_f2 D G S B
XM1 D G S B sg13_hv_pmos w=2.4u l=0.45u ng=2
.ends pmos_hv_w2p4_l0p45_f2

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
