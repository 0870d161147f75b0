v {xschem version=3.4.7 file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -70 -20 -90 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vdd dir=inout}
T {vdd} -65 -26 0 0 0.2 0.2 {}
L 4 -70 20 -90 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=vss dir=inout}
T {vss} -65 14 0 0 0.2 0.2 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=vout dir=inout}
T {vout} 65 -36 0 1 0.2 0.2 {}
L 4 70 -5 90 -5 {}
B 5 87.5 -7.5 92.5 -2.5 {name=vhp dir=in}
T {vhp} 65 -9 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=ith dir=in}
T {ith} 65 14 0 1 0.2 0.2 {}
L 4 -70 -40 -90 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=fb dir=in}
T {fb} -65 -46 0 0 0.2 0.2 {}
L 4 -70 40 -90 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=ref dir=in}
T {ref} -65 34 0 0 0.2 0.2 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=nb dir=in}
T {nb} 65 34 0 1 0.2 0.2 {}
T {@symname} -70 55 0 0 0.3 0.3 {}
T {@name} -70 -75 0 0 0.3 0.3 {}
