v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=Xs1 cell=tgate_hv_n0p3x0p45_p0p3x0p45"
}
V {}
S {}
E {}
L 4 -60 0 -20 0 {}
L 4 20 0 60 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 20 -20 20 20 {}
L 4 20 -20 -20 0 {}
L 4 20 20 -20 0 {}
L 4 0 10 0 60 {}
L 4 0 -20 0 -60 {}
L 4 40 -60 40 -45 {}
L 4 40 45 40 60 {}
A 4 0 -15 5 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=EN dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=ENB dir=in}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=VSS dir=inout}
T {VDD} 40 -42 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VSS} 40 32 0 0 0.15 0.15 {layer=7 hcenter=true}
T {@name} -60 -35 0 0 0.25 0.25 {}
T {@cell} -60 72 0 0 0.2 0.2 {}
