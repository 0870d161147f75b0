v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_pass: PMOS pass device, trimmed rppd divider and Miller capacitor} -40 -440 0 0 0.45 0.45 {}
T {The divider: 34 equal main units and a fine string of 64 equal units (one main unit = 32 fine units) from vout to vss;
one of 64 PMOS tap switches, picked by the one-cold sel_n[63:0] from the decoder, joins its tap t[j] to fb. Tap t[32]
(code 0, the reset code) sits at 30 of 36 main units from vss: fb = 5/6 vout, 1.2 V out for a 1.0 V reference.
Cc with Rz in series (Cz across Rz) from vout back to the gate is the Miller compensation.} -40 -400 0 0 0.25 0.25 {}
C {iopin.sym} -40 -300 0 1 {name=p1 lab=vdd}
C {ipin.sym} -40 -200 0 0 {name=p2 lab=gate}
C {iopin.sym} -40 600 0 1 {name=p3 lab=vss}
C {opin.sym} 960 0 0 0 {name=p4 lab=vout}
C {opin.sym} 960 105 0 0 {name=p5 lab=fb}
C {ipin.sym} -40 -120 0 0 {name=p6 lab=sel_n[63:0]}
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
T {The divider's ratio rests on matching: every main unit is the same rppd (w 1 um, l 5.07 um),
every fine unit the same wide, short rppd (w 10 um, l 1.38 um), so that 32 fine units equal
one main unit (42.85 x 32 = 1371 Ohm against 1373 Ohm at tt; within 2 % at every corner,
which moves code 0's output by at most 0.5 mV). The main string sets the reset ratio;
the fine string sets the trim step.} 1000 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=RA[4:0]
w=1e-6
l=5.07e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.37k
}
C {lab_pin.sym} 600 10 0 1 {name=l2 sig_type=std_logic lab=vout,na[3:0]}
N 600 10 600 30 {lab=vout,na[3:0]}
C {lab_pin.sym} 600 110 0 1 {name=l3 sig_type=std_logic lab=na[3:0],t[0]}
N 600 90 600 110 {lab=na[3:0],t[0]}
T {RA[4:0]: five main units from vout to the
fine string's top t[0]: 1.373 kOhm each, 36
of them in all (with the fine string's two)
make 49.4 kOhm and 24 uA, the divider
of the no-load pole} 420 20 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RF[0:63]
w=10e-6
l=1.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=42.8
}
C {lab_pin.sym} 600 150 0 1 {name=l4 sig_type=std_logic lab=t[0:63]}
N 600 150 600 170 {lab=t[0:63]}
C {lab_pin.sym} 600 250 0 1 {name=l5 sig_type=std_logic lab=t[1:64]}
N 600 230 600 250 {lab=t[1:64]}
T {RF[0:63]: the fine string, 64 units of 42.8 Ohm
from t[0] down to t[64], a tap at each unit's top:
1/1152 of the divider a unit, a step of 1.25 mV
at code 0 and 1.34 mV at code +31 at the output.
Wide and short (w 10 um, l 1.38 um) for a low
resistance whose end resistance (rppd's 35 Ohm um
a contact) is a like share as the main unit's} 420 140 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RB[0:28]
w=1e-6
l=5.07e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.37k
}
C {lab_pin.sym} 600 350 0 1 {name=l6 sig_type=std_logic lab=t[64],nb[0:27]}
N 600 350 600 370 {lab=t[64],nb[0:27]}
C {lab_pin.sym} 600 450 0 1 {name=l7 sig_type=std_logic lab=nb[0:27],vss}
N 600 430 600 450 {lab=nb[0:27],vss}
T {RB[0:28]: 29 main units from the fine string's
bottom t[64] to vss, equal to RA: t[32] is at
29 + 32/32 = 30 of 36 units, fb = 5/6 vout} 420 360 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MS[0:63]
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 200 0 0 {name=l8 sig_type=std_logic lab=sel_n[0:63]}
N 760 200 780 200 {lab=sel_n[0:63]}
C {lab_pin.sym} 820 250 0 1 {name=l9 sig_type=std_logic lab=t[0:63]}
N 820 230 820 250 {lab=t[0:63]}
C {lab_pin.sym} 840 200 0 1 {name=l10 sig_type=std_logic lab=vout}
N 820 200 840 200 {lab=vout}
N 820 105 820 170 {lab=fb}
N 820 105 960 105 {lab=fb}
T {MS[0:63]: tap switches, sg13_lv_pmos 2/0.13, well at vout: every
terminal stays between vss and vout (at most 1.32 V), within the lv
rating. On with its gate at vss (|Vgs| about 1 V at the tap), a few
kOhm, which with fb's capacitance (the amplifier's input gate and 64
drains) keeps the fb pole far above 30 x the crossover; off with its
gate at vout, 0.2 V above its tap. They carry no DC: fb is a gate} 860 160 0 0 0.2 0.2 {}
N -40 600 100 600 {lab=vss}
