v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_pass: PMOS pass device, rppd divider and Miller capacitor} -40 -440 0 0 0.45 0.45 {}
T {The divider's six equal units set fb = 5/6 vout (1.2 V out for a 1.0 V reference); Cc with Rz in series (Cz across Rz)
from vout back to the gate is the Miller compensation.} -40 -400 0 0 0.25 0.25 {}
C {iopin.sym} -40 -300 0 1 {name=p1 lab=vdd}
C {ipin.sym} -40 -200 0 0 {name=p2 lab=gate}
C {iopin.sym} -40 600 0 1 {name=p3 lab=vss}
C {opin.sym} 960 0 0 0 {name=p4 lab=vout}
C {opin.sym} 960 105 0 0 {name=p5 lab=fb}
N -40 -300 320 -300 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP
w=3200u
l=0.4u
ng=320
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -300 320 -230 {lab=vdd}
N 320 -230 320 -200 {lab=vdd}
N -40 -200 100 -200 {lab=gate}
N 100 -200 280 -200 {lab=gate}
N 320 -170 320 -60 {lab=vout}
N 320 -60 320 0 {lab=vout}
N 320 0 600 0 {lab=vout}
N 600 0 960 0 {lab=vout}
T {MP: 5 mA saturated (VSD,sat ~ 0.2 V)
at 1.5 V on ss_cold and ss_hot, with
the gate at about 0.6 V} 440 -226 0 0 0.2 0.2 {}
N 100 -200 100 -60 {lab=gate}
N 100 -60 120 -60 {lab=gate}
C {sg13g2_pr/rppd.sym} 150 -60 1 0 {name=RZ
w=1e-6
l=14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=3.67k
}
N 180 -60 205 -60 {lab=gz}
N 205 -60 230 -60 {lab=gz}
N 205 -60 205 60 {lab=gz}
N 180 60 205 60 {lab=gz}
N 100 -60 100 60 {lab=gate}
N 100 60 120 60 {lab=gate}
C {sg13g2_pr/cap_cmim.sym} 150 60 1 0 {name=CZ
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=4
spiceprefix=X
}
C {lab_wire.sym} 205 -60 0 0 {name=l1 sig_type=std_logic lab=gz}
C {sg13g2_pr/cap_cmim.sym} 260 -60 1 0 {name=CC
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=4
spiceprefix=X
}
N 290 -60 320 -60 {lab=vout}
T {RZ: Rz = 3.7 kOhm in series with Cc: a left-half-plane
zero for the no-load margin at ff_hot (47 deg with none)} -40 170 0 0 0.2 0.2 {}
T {CZ: 8 pF across Rz shorts it above ~5 MHz; Rz alone left
the gate-rail pair at 20 MHz undamped (review D1)} -40 225 0 0 0.2 0.2 {}
T {CC: Miller Cc = 8 pF (4 x 2 pF),
more than 2 x the gate capacitance
(~3.6 pF)} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=R1
w=1e-6
l=31.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=8.29k
}
N 600 0 600 30 {lab=vout}
N 600 90 600 105 {lab=fb}
N 600 105 600 120 {lab=fb}
N 600 105 960 105 {lab=fb}
T {R1: divider unit 1 of 6 (8.3 kOhm):
50 kOhm in all, 24 uA sets the
no-load pole} 770 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=R2
w=1e-6
l=31.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=8.29k
}
N 600 180 600 210 {lab=d1}
C {lab_pin.sym} 600 195 0 0 {name=l2 sig_type=std_logic lab=d1}
T {R2: unit 2 of 6, equal to R1 so that
fb = 5/6 vout rests on matching alone} 770 136 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=R3
w=1e-6
l=31.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=8.29k
}
N 600 270 600 300 {lab=d2}
C {lab_pin.sym} 600 285 0 0 {name=l3 sig_type=std_logic lab=d2}
T {R3: unit 3 of 6, equal to R1} 770 226 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 330 0 0 {name=R4
w=1e-6
l=31.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=8.29k
}
N 600 360 600 390 {lab=d3}
C {lab_pin.sym} 600 375 0 0 {name=l4 sig_type=std_logic lab=d3}
T {R4: unit 4 of 6, equal to R1} 770 316 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 420 0 0 {name=R5
w=1e-6
l=31.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=8.29k
}
N 600 450 600 480 {lab=d4}
C {lab_pin.sym} 600 465 0 0 {name=l5 sig_type=std_logic lab=d4}
T {R5: unit 5 of 6, equal to R1} 770 406 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 510 0 0 {name=R6
w=1e-6
l=31.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=8.29k
}
N 600 540 600 600 {lab=vss}
N -40 600 600 600 {lab=vss}
T {R6: unit 6 of 6, equal to R1} 770 496 0 0 0.2 0.2 {}
