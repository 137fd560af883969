v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist clock_generator"
template="name=Xclock"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CLK dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RST dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PD dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=P1 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=P1B dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=P1E dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=P1EB dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=P2 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=P2B dir=out}
B 5 97.5 17.5 102.5 22.5 {name=P2E dir=out}
B 5 97.5 37.5 102.5 42.5 {name=P2EB dir=out}
B 5 97.5 57.5 102.5 62.5 {name=RSTI dir=out}
B 5 97.5 77.5 102.5 82.5 {name=RSTIB dir=out}
B 5 97.5 97.5 102.5 102.5 {name=PDB dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {CLK} -75 -100 0 0 0.2 0.2 {layer=7 vcenter=true}
T {RST} -75 -60 0 0 0.2 0.2 {layer=7 vcenter=true}
T {PD} -75 -20 0 0 0.2 0.2 {layer=7 vcenter=true}
T {P1} 75 -100 0 1 0.2 0.2 {layer=7 vcenter=true}
T {P1B} 75 -80 0 1 0.2 0.2 {layer=7 vcenter=true}
T {P1E} 75 -60 0 1 0.2 0.2 {layer=7 vcenter=true}
T {P1EB} 75 -40 0 1 0.2 0.2 {layer=7 vcenter=true}
T {P2} 75 -20 0 1 0.2 0.2 {layer=7 vcenter=true}
T {P2B} 75 0 0 1 0.2 0.2 {layer=7 vcenter=true}
T {P2E} 75 20 0 1 0.2 0.2 {layer=7 vcenter=true}
T {P2EB} 75 40 0 1 0.2 0.2 {layer=7 vcenter=true}
T {RSTI} 75 60 0 1 0.2 0.2 {layer=7 vcenter=true}
T {RSTIB} 75 80 0 1 0.2 0.2 {layer=7 vcenter=true}
T {PDB} 75 100 0 1 0.2 0.2 {layer=7 vcenter=true}
T {VDD} 0 -115 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 102 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} -5 -145 0 1 0.25 0.25 {}
T {clock_generator} -5 125 0 1 0.25 0.25 {}
