v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp bias: beta multiplier with start-up and power-down} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=PD}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=PDB}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=P2 w=4u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=P1 w=4u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=VN}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VP}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=PD1 w=1u l=0.5u ng=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l9 sig_type=std_logic lab=VP}
C {lab_pin.sym} -220 0 0 0 {name=l10 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -180 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 0 0 0 {name=PW w=0.3u l=20u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l13 sig_type=std_logic lab=SX}
C {lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 470 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=N2 w=32u l=2u ng=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=VP}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=N1 w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 sig_type=std_logic lab=VN}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 200 0 0 {name=NO w=16u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l25 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 330 200 0 0 {name=l26 sig_type=std_logic lab=VN}
C {lab_pin.sym} 370 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 200 0 0 {name=NS w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l29 sig_type=std_logic lab=SX}
C {lab_pin.sym} 430 200 0 0 {name=l30 sig_type=std_logic lab=VN}
C {lab_pin.sym} 470 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=SU w=1u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l33 sig_type=std_logic lab=VP}
C {lab_pin.sym} -120 200 0 0 {name=l34 sig_type=std_logic lab=SX}
C {lab_pin.sym} -80 230 0 1 {name=l35 sig_type=std_logic lab=SN}
C {lab_pin.sym} -80 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 400 0 0 {name=SUE w=1u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l37 sig_type=std_logic lab=SN}
C {lab_pin.sym} -120 400 0 0 {name=l38 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -80 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=ND1 w=1u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l41 sig_type=std_logic lab=VN}
C {lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 400 0 0 {name=ND2 w=1u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l45 sig_type=std_logic lab=SX}
C {lab_pin.sym} 430 400 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 470 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 20 320 0 0 {name=R1 w=0.5u l=9u model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 20 290 0 0 {name=l49 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20 350 0 0 {name=l50 sig_type=std_logic lab=Q1}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=R2 w=0.5u l=9u model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 430 0 0 {name=l52 sig_type=std_logic lab=Q2}
C {sg13g2_pr/rppd.sym} 20 480 0 0 {name=R3 w=0.5u l=9u model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 20 450 0 0 {name=l53 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 20 510 0 0 {name=l54 sig_type=std_logic lab=Q3}
C {sg13g2_pr/rppd.sym} 20 560 0 0 {name=R4 w=0.5u l=9u model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 20 530 0 0 {name=l55 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 20 590 0 0 {name=l56 sig_type=std_logic lab=VSS}
