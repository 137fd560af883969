v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp amplifier: two-stage Miller OTA} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=INN}
C {opin.sym} -200 -140 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=PD}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=PDB}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 10 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB w=4u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M5 w=12u l=1u ng=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M7 w=52u l=1u ng=26 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 100 0 0 {name=MSP w=1u l=0.5u ng=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=l13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -220 100 0 0 {name=l14 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -180 70 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 200 0 0 {name=M1 w=150u l=1.5u ng=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 230 0 1 {name=l17 sig_type=std_logic lab=D1}
C {lab_pin.sym} 130 200 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 170 170 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 170 200 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 200 0 0 {name=M2 w=150u l=1.5u ng=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 230 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 330 200 0 0 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 370 170 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 370 200 0 1 {name=l24 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 400 0 0 {name=M3 w=36u l=6u ng=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} 130 400 0 0 {name=l26 sig_type=std_logic lab=D1}
C {lab_pin.sym} 170 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 400 0 0 {name=M4 w=36u l=6u ng=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 370 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 330 400 0 0 {name=l30 sig_type=std_logic lab=D1}
C {lab_pin.sym} 370 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=M6 w=26u l=0.5u ng=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 400 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=MSN w=1u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 500 0 0 {name=l38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 530 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 550 150 0 0 {name=RZ1 w=1u l=11u model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 550 120 0 0 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 550 180 0 0 {name=l42 sig_type=std_logic lab=R1}
C {sg13g2_pr/rppd.sym} 550 230 0 0 {name=RZ2 w=1u l=11u model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 550 200 0 0 {name=l43 sig_type=std_logic lab=R1}
C {lab_pin.sym} 550 260 0 0 {name=l44 sig_type=std_logic lab=R2}
C {sg13g2_pr/rppd.sym} 550 310 0 0 {name=RZ3 w=1u l=11u model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 550 280 0 0 {name=l45 sig_type=std_logic lab=R2}
C {lab_pin.sym} 550 340 0 0 {name=l46 sig_type=std_logic lab=R3}
C {sg13g2_pr/rppd.sym} 550 390 0 0 {name=RZ4 w=1u l=11u model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 550 360 0 0 {name=l47 sig_type=std_logic lab=R3}
C {lab_pin.sym} 550 420 0 0 {name=l48 sig_type=std_logic lab=XR}
C {sg13g2_pr/cap_cmim.sym} 620 250 0 0 {name=CC w=30u l=30u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l49 sig_type=std_logic lab=XR}
C {lab_pin.sym} 620 280 0 0 {name=l50 sig_type=std_logic lab=OUT}
