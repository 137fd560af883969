v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xamp"
}
V {}
S {}
E {}
L 4 -80 -120 -80 120 {}
L 4 -80 -120 160 0 {}
L 4 -80 120 160 0 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 160 0 180 0 {}
L 4 40 -60 40 -100 {}
L 4 40 60 40 100 {}
L 4 -70 -80 -60 -80 {}
L 4 -70 -40 -60 -40 {}
L 4 -65 -45 -65 -35 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=in}
B 5 177.5 -2.5 182.5 2.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=PDB dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=VDD dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {IBIAS} -75 20 0 0 0.2 0.2 {layer=7 vcenter=true}
T {PD} -75 60 0 0 0.2 0.2 {layer=7 vcenter=true}
T {PDB} -75 100 0 0 0.2 0.2 {layer=7 vcenter=true}
T {VDD} 45 -70 0 0 0.2 0.2 {layer=7}
T {VSS} 45 55 0 0 0.2 0.2 {layer=7}
T {@name} -80 -145 0 0 0.25 0.25 {}
T {@symname} -80 125 0 0 0.25 0.25 {}
