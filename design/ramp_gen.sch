v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp generator: switched-capacitor staircase integrator} -500 -480 0 0 0.6 0.6 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=VL}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=VH}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=CLK}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=RST}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=PD}
C {opin.sym} -500 -250 0 0 {name=p6 lab=OUT}
C {iopin.sym} -500 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -190 0 0 {name=p8 lab=VSS}
C {clock_generator.sym} -300 200 0 0 {name=Xclock}
C {lab_pin.sym} -400 100 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -400 140 0 0 {name=l2 sig_type=std_logic lab=RST}
C {lab_pin.sym} -400 180 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} -200 100 0 1 {name=l4 sig_type=std_logic lab=P1}
C {lab_pin.sym} -200 120 0 1 {name=l5 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -200 140 0 1 {name=l6 sig_type=std_logic lab=P1E}
C {lab_pin.sym} -200 160 0 1 {name=l7 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} -200 180 0 1 {name=l8 sig_type=std_logic lab=P2}
C {lab_pin.sym} -200 200 0 1 {name=l9 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -200 220 0 1 {name=l10 sig_type=std_logic lab=P2E}
C {lab_pin.sym} -200 240 0 1 {name=l11 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} -200 260 0 1 {name=l12 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} -200 280 0 1 {name=l13 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} -200 300 0 1 {name=l14 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -300 60 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 340 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {tgate_hv.sym} 100 -240 0 0 {name=Xs1 cell=tgate_hv_n0p3x0p45_p0p3x0p45}
C {lab_pin.sym} 40 -240 0 0 {name=l17 sig_type=std_logic lab=VH}
C {lab_pin.sym} 160 -240 0 1 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 -180 0 0 {name=l19 sig_type=std_logic lab=P1}
C {lab_pin.sym} 100 -300 0 0 {name=l20 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 140 -300 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -180 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {tgate_hv.sym} 100 -80 0 0 {name=Xs2 cell=tgate_hv_n0p3x0p45_p0p3x0p45}
C {lab_pin.sym} 40 -80 0 0 {name=l23 sig_type=std_logic lab=VL}
C {lab_pin.sym} 160 -80 0 1 {name=l24 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 -20 0 0 {name=l25 sig_type=std_logic lab=P2}
C {lab_pin.sym} 100 -140 0 0 {name=l26 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 140 -140 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -20 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {tgate_hv.sym} 100 80 0 0 {name=Xs3 cell=tgate_hv_n0p3x0p45_p0p3x0p45}
C {lab_pin.sym} 40 80 0 0 {name=l29 sig_type=std_logic lab=VL}
C {lab_pin.sym} 160 80 0 1 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 100 140 0 0 {name=l31 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 100 20 0 0 {name=l32 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 140 20 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 140 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {tgate_hv.sym} 100 240 0 0 {name=Xs4 cell=tgate_hv_n0p3x0p45_p0p3x0p45}
C {lab_pin.sym} 40 240 0 0 {name=l35 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 160 240 0 1 {name=l36 sig_type=std_logic lab=B}
C {lab_pin.sym} 100 300 0 0 {name=l37 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 100 180 0 0 {name=l38 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 140 180 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {cap_array_u3_29x18_cs2_d8.sym} 420 0 0 0 {name=Xarray}
C {lab_pin.sym} 300 -40 0 0 {name=l41 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -40 0 1 {name=l42 sig_type=std_logic lab=B}
C {lab_pin.sym} 300 40 0 0 {name=l43 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 540 40 0 1 {name=l44 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 100 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {amplifier.sym} 820 0 0 0 {name=Xamp}
C {lab_pin.sym} 720 -80 0 0 {name=l46 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 720 -40 0 0 {name=l47 sig_type=std_logic lab=VL}
C {lab_pin.sym} 720 20 0 0 {name=l48 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 60 0 0 {name=l49 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 100 0 0 {name=l50 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 860 -100 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 0 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {tgate_hv.sym} 820 -260 0 0 {name=Xreset cell=tgate_hv_n1x0p45_p1x0p45}
C {lab_pin.sym} 760 -260 0 0 {name=l54 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 880 -260 0 1 {name=l55 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -200 0 0 {name=l56 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 820 -320 0 0 {name=l57 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 860 -320 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -200 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {bias.sym} 820 300 0 0 {name=Xbias}
C {lab_pin.sym} 740 280 0 0 {name=l60 sig_type=std_logic lab=PD}
C {lab_pin.sym} 740 320 0 0 {name=l61 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 900 300 0 1 {name=l62 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 220 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 380 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {nmos_hv_w1_l0p5_f2_ring.sym} 1120 100 0 0 {name=Xclamp}
C {lab_pin.sym} 1140 70 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 100 0 0 {name=l66 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1140 130 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 100 0 1 {name=l68 sig_type=std_logic lab=VSS}
