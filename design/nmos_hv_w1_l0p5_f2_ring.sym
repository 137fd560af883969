v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist nmos_hv_w1_l0p5_f2_ring"
template="name=Xclamp"
}
V {}
S {}
E {}
L 4 -20 0 0 0 {}
L 4 0 -15 0 15 {}
L 4 6 -17.5 6 17.5 {}
L 4 6 -15 20 -15 {}
L 4 6 15 20 15 {}
L 4 6 0 20 0 {}
L 4 20 -30 20 -15 {}
L 4 20 15 20 30 {}
P 4 4 14 11 20 15 14 19 14 11 {fill=true}
L 4 -8 -24 12 -24 {dash=3}
L 4 12 -24 12 24 {dash=3}
L 4 12 24 -8 24 {dash=3}
L 4 -8 24 -8 -24 {dash=3}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=inout}
T {@name} -20 -64 0 0 0.25 0.25 {}
T {nmos_hv_w1_l0p5_f2_ring} -20 -48 0 0 0.2 0.2 {}
T {w=1u l=0.5u ng=2, guard ring} -20 36 0 0 0.2 0.2 {layer=13}
