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
L 4 70 -50 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -50 {}
L 4 -70 -20 -90 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vdd dir=inout}
T {vdd} -65 -26 0 0 0.2 0.2 {}
L 4 -70 20 -90 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=vss dir=inout}
T {vss} -65 14 0 0 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=ib_ea dir=out}
T {ib_ea} 65 -26 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=ib_hp dir=out}
T {ib_hp} 65 14 0 1 0.2 0.2 {}
L 4 70 60 90 60 {}
B 5 87.5 57.5 92.5 62.5 {name=ib_lim dir=out}
T {ib_lim} 65 54 0 1 0.2 0.2 {}
T {@symname} -70 75 0 0 0.3 0.3 {}
T {@name} -70 -75 0 0 0.3 0.3 {}
