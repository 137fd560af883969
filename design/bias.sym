v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xbias"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=IBIAS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PD dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PDB dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {PD} -55 -20 0 0 0.2 0.2 {layer=7 vcenter=true}
T {PDB} -55 20 0 0 0.2 0.2 {layer=7 vcenter=true}
T {IBIAS} 55 0 0 1 0.2 0.2 {layer=7 vcenter=true}
T {VDD} 0 -55 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 42 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} -5 -75 0 1 0.25 0.25 {}
T {@symname} -5 65 0 1 0.25 0.25 {}
