v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cap_array_u3_29x18_cs2_d8"
template="name=Xarray"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -2.5 -40 {}
A 4 -23.75 -40 21.25 -28.07248693585296 56.14497387170592 {}
L 4 5 -55 5 -25 {}
L 4 5 -40 120 -40 {}
L 4 -120 40 -5 40 {}
L 4 -5 25 -5 55 {}
A 4 23.75 40 21.25 151.927513064147 56.14497387170592 {}
L 4 2.5 40 120 40 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=A dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=B dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=SUM dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=OUT dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {Cs} 0 -72 0 0 0.3 0.3 {hcenter=true}
T {Ci} 0 8 0 0 0.3 0.3 {hcenter=true}
T {A} -95 -58 0 0 0.2 0.2 {layer=7}
T {B} 95 -58 0 1 0.2 0.2 {layer=7}
T {SUM} -95 22 0 0 0.2 0.2 {layer=7}
T {OUT} 95 22 0 1 0.2 0.2 {layer=7}
T {VSS} 0 62 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} -100 -105 0 0 0.25 0.25 {}
T {cap_array_u3_29x18_cs2_d8} -100 105 0 0 0.25 0.25 {}
