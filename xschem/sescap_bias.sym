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
L 4 70 -50 70 140 {}
L 4 70 140 -70 140 {}
L 4 -70 140 -70 -50 {}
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
L 4 70 50 90 50 {}
B 5 87.5 47.5 92.5 52.5 {name=ib_lim dir=out}
T {ib_lim} 65 44 0 1 0.2 0.2 {}
L 4 70 80 90 80 {}
B 5 87.5 77.5 92.5 82.5 {name=ib_rel dir=out}
T {ib_rel} 65 74 0 1 0.2 0.2 {}
L 4 -70 50 -90 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=en_v dir=in}
T {en_v} -65 44 0 0 0.2 0.2 {}
L 4 -70 80 -90 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=enb_v dir=in}
T {enb_v} -65 74 0 0 0.2 0.2 {}
L 4 70 110 90 110 {}
B 5 87.5 107.5 92.5 112.5 {name=nb dir=out}
T {nb} 65 104 0 1 0.2 0.2 {}
T {@symname} -70 145 0 0 0.3 0.3 {}
T {@name} -70 -75 0 0 0.3 0.3 {}
