v {xschem version=3.4.7 file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
T {vdd} 65 -6 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=vss dir=inout}
T {vss} 65 34 0 1 0.2 0.2 {}
L 4 -70 -60 -90 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=ref dir=in}
T {ref} -65 -66 0 0 0.2 0.2 {}
L 4 -70 -20 -90 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=fb dir=in}
T {fb} -65 -26 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=out dir=out}
T {out} 65 -46 0 1 0.2 0.2 {}
L 4 -70 20 -90 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=vhp dir=in}
T {vhp} -65 14 0 0 0.2 0.2 {}
L 4 -70 60 -90 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=ib dir=in}
T {ib} -65 54 0 0 0.2 0.2 {}
T {@symname} -70 95 0 0 0.3 0.3 {}
T {@name} -70 -115 0 0 0.3 0.3 {}
