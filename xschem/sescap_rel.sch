v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_rel: release path, a rail sink that is off at rest} -40 -560 0 0 0.45 0.45 {}
T {A fast rise of vout lifts vhp (the high-pass network's node). The sensor MS copies the network's diode from vhp against
the threshold current ith (1.3 times its rest current, from the bias); only the excess flows in the diode MX. MR and MD copy
it 400 times to MT2, the tail of a pair on fb and ref that sends it to the sink while fb is above ref and dumps it to vdd
while fb is below, so the sink does not fight a recovery from a dip (at a release's hundreds of uA the pair is in strong
inversion and steers over about +/- 0.2 V of fb, so a start from en still sinks near its end: design notes, 16). MPD and MSK copy it 80 times from vout to vss.
R1 with MSK's gate lets the sink build up over about 0.15 us (design notes, 16). Below, the level term: a pair on fb and ref whose
mirror sets its trip point at fb - ref = n Ut ln 2 (30 mV at tt, about 36 mV above the settled output at any trim code), so that
the sink MLS holds while the output is high and lets go as it returns; MXW starts the slope path's sink with it (design notes, 39).} -40 -510 0 0 0.25 0.25 {}
C {iopin.sym} -40 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 400 0 1 {name=p2 lab=vss}
C {iopin.sym} 1800 -200 0 0 {name=p3 lab=vout}
C {ipin.sym} -40 240 0 0 {name=p4 lab=vhp}
C {ipin.sym} -40 -100 0 0 {name=p5 lab=ith}
C {ipin.sym} -40 60 0 0 {name=p6 lab=fb}
C {ipin.sym} -40 140 0 0 {name=p7 lab=ref}
N -40 60 0 60 {lab=fb}
C {lab_pin.sym} 0 60 0 1 {name=l3 sig_type=std_logic lab=fb}
N -40 140 0 140 {lab=ref}
C {lab_pin.sym} 0 140 0 1 {name=l4 sig_type=std_logic lab=ref}
N -40 -320 320 -320 {lab=vdd}
N 320 -320 620 -320 {lab=vdd}
N 620 -320 1100 -320 {lab=vdd}
N -40 400 320 400 {lab=vss}
N 320 400 620 400 {lab=vss}
N 620 400 900 400 {lab=vss}
N 900 400 1640 400 {lab=vss}
N -40 -100 240 -100 {lab=ith}
N 240 -100 320 -100 {lab=ith}
N 320 -100 540 -100 {lab=ith}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -220 0 0 {name=MX
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -320 320 -250 {lab=vdd}
N 320 -250 320 -220 {lab=vdd}
N 320 -190 320 -100 {lab=ith}
N 280 -220 240 -220 {lab=ith}
N 240 -220 240 -100 {lab=ith}
T {MX: diode of the excess, 1 um / 0.5 um:
small, so that its node moves fast; off at
rest (ith holds the node at vdd)} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MS
w=2u
l=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -100 320 210 {lab=ith}
N -40 240 280 240 {lab=vhp}
N 320 240 320 270 {lab=vss}
N 320 270 320 400 {lab=vss}
T {MS: sensor, 2 um / 5 um against the network's
4 um / 2 um diode: 0.29 uA at rest (tt), with the
level term's 0.48 uA the path's standing current; ith is 1.3
times it. 10 um2 of gate for matching: at 1 um / 2.5 um
a mismatch sample widened the dead zone and the
release peaked at 1.352 V (ff_hot, design notes, 16)} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -220 0 0 {name=MR
w=10u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 -320 620 -250 {lab=vdd}
N 620 -250 620 -220 {lab=vdd}
N 580 -220 540 -220 {lab=ith}
N 540 -220 540 -100 {lab=ith}
N 620 -190 620 100 {lab=w}
N 620 100 620 210 {lab=w}
N 620 100 700 100 {lab=w}
C {lab_wire.sym} 660 100 0 0 {name=l1 sig_type=std_logic lab=w}
T {MR: first copy, 10 x MX (10 um / 0.5 um):
kept small so that MX's node stays light and
swings fast when the excess begins (30 x
notched the rise: design notes, 16)} 650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 240 0 1 {name=MD
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 240 700 240 {lab=w}
N 700 240 700 100 {lab=w}
N 620 240 620 270 {lab=vss}
N 620 270 620 400 {lab=vss}
T {MD: diode of the tail's
mirror, 2 um / 0.5 um} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 240 0 0 {name=MT2
w=80u
l=0.5u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 240 860 240 {lab=w}
N 900 210 900 120 {lab=tail}
N 900 240 900 270 {lab=vss}
N 900 270 900 400 {lab=vss}
T {MT2: the pair's tail, 40 x MD
(80 um / 0.5 um, 8 fingers); 60 x
rang 34 mV after the peak (ss_hot)} 920 280 0 0 0.2 0.2 {}
N 900 120 1100 120 {lab=tail}
N 1100 120 1300 120 {lab=tail}
C {lab_wire.sym} 1000 120 0 0 {name=l2 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 60 0 0 {name=MOFF
w=8u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1100 30 1100 -320 {lab=vdd}
N 1100 90 1100 120 {lab=tail}
N 1100 60 1140 60 {lab=vss}
C {lab_pin.sym} 1140 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 60 0 0 {name=l5 sig_type=std_logic lab=ref}
N 1020 60 1060 60 {lab=ref}
T {MOFF: dump side, twice MON (8 um / 1 um):
the pair splits evenly a little above ref
(n Ut ln 2 in weak inversion); below ref the
current goes to vdd} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 60 0 0 {name=MON
w=4u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1300 30 1300 -60 {lab=pd}
N 1300 90 1300 120 {lab=tail}
N 1300 60 1340 60 {lab=vss}
C {lab_pin.sym} 1340 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 60 0 0 {name=l6 sig_type=std_logic lab=fb}
N 1220 60 1260 60 {lab=fb}
T {MON: sink side, 4 um / 1 um:
small gates on fb and ref} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -120 0 0 {name=MPD
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1300 -150 1300 -200 {lab=vout}
N 1300 -150 1300 -120 {lab=vout}
N 1300 -90 1300 -60 {lab=pd}
N 1260 -120 1220 -120 {lab=pd}
N 1220 -120 1220 -60 {lab=pd}
N 1220 -60 1300 -60 {lab=pd}
T {MPD: diode of the sink, on vout,
4 um / 0.5 um in vout's own well} 1060 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 -30 0 0 {name=R1
w=0.5e-6
l=292e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=150k
}
N 1300 -60 1450 -60 {lab=pd}
C {lab_wire.sym} 1380 -60 0 0 {name=l7 sig_type=std_logic lab=pd}
N 1450 0 1450 20 {lab=pdf}
N 1450 20 1600 20 {lab=pdf}
C {lab_wire.sym} 1530 20 0 0 {name=l8 sig_type=std_logic lab=pdf}
T {R1: 150 kOhm (584 squares) with
MSK's gate, about 0.15 us: the sink
eases in (design notes, 16)} 1470 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 20 0 0 {name=MSK
w=320u
l=0.5u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1640 -10 1640 -200 {lab=vout}
N 1640 -10 1640 20 {lab=vout}
N 1640 50 1640 400 {lab=vss}
N 1300 -200 1640 -200 {lab=vout}
N 1640 -200 1800 -200 {lab=vout}
T {MSK: the sink, 80 x MPD (320 um / 0.5 um,
32 fingers): up to about 0.5 mA out of the
rail on the release; off at rest} 1660 60 0 0 0.2 0.2 {}
T {Level term: holds the sink while the output is high, sensed at fb against ref (design review G3)} -40 480 0 0 0.3 0.3 {}
N -40 560 320 560 {lab=vdd}
N 320 560 540 560 {lab=vdd}
N 540 560 820 560 {lab=vdd}
N 820 560 1020 560 {lab=vdd}
N 1020 560 1470 560 {lab=vdd}
C {lab_pin.sym} -40 560 0 0 {name=l11 sig_type=std_logic lab=vdd}
N -40 1100 440 1100 {lab=vss}
N 440 1100 1020 1100 {lab=vss}
N 1020 1100 1260 1100 {lab=vss}
C {lab_pin.sym} -40 1100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MLPA
w=4u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 560 320 670 {lab=vdd}
N 320 670 320 700 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 700 0 1 {name=MLPB
w=2u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 540 560 540 670 {lab=vdd}
N 540 670 540 700 {lab=vdd}
N 580 700 620 700 {lab=yb}
N 620 700 620 780 {lab=yb}
N 540 780 620 780 {lab=yb}
N 280 700 240 700 {lab=yb}
N 240 700 240 620 {lab=yb}
N 240 620 620 620 {lab=yb}
N 620 620 620 700 {lab=yb}
C {lab_wire.sym} 430 620 0 0 {name=l13 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MLA
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 900 0 1 {name=MLB
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 730 320 800 {lab=y}
N 320 800 320 870 {lab=y}
N 540 730 540 780 {lab=yb}
N 540 780 540 870 {lab=yb}
N 240 900 280 900 {lab=fb}
C {lab_pin.sym} 240 900 0 0 {name=l14 sig_type=std_logic lab=fb}
N 580 900 620 900 {lab=ref}
C {lab_pin.sym} 620 900 0 1 {name=l15 sig_type=std_logic lab=ref}
N 320 900 360 900 {lab=vss}
C {lab_pin.sym} 360 900 0 1 {name=l16 sig_type=std_logic lab=vss}
N 540 900 500 900 {lab=vss}
C {lab_pin.sym} 500 900 0 0 {name=l17 sig_type=std_logic lab=vss}
N 320 930 320 960 {lab=lt}
N 320 960 440 960 {lab=lt}
N 440 960 540 960 {lab=lt}
N 540 960 540 930 {lab=lt}
C {lab_wire.sym} 380 960 0 0 {name=l18 sig_type=std_logic lab=lt}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1020 0 0 {name=MLT
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 990 440 960 {lab=lt}
N 440 1050 440 1100 {lab=vss}
N 440 1020 440 1050 {lab=vss}
C {ipin.sym} -40 1020 0 0 {name=p8 lab=nb}
N -40 1020 400 1020 {lab=nb}
C {sg13g2_pr/cap_cmim.sym} 700 730 0 0 {name=CF
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X
}
N 700 700 700 650 {lab=vout}
C {lab_pin.sym} 700 650 0 1 {name=l19 sig_type=std_logic lab=vout}
N 700 760 700 780 {lab=yb}
N 620 780 700 780 {lab=yb}
N 320 800 760 800 {lab=y}
N 760 800 820 800 {lab=y}
N 820 800 960 800 {lab=y}
C {lab_wire.sym} 500 800 0 0 {name=l20 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 700 0 0 {name=MX2
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 820 560 820 670 {lab=vdd}
N 820 670 820 700 {lab=vdd}
N 820 730 820 800 {lab=y}
N 780 700 760 700 {lab=y}
N 760 700 760 800 {lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 700 0 0 {name=MP2
w=5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 560 1020 670 {lab=vdd}
N 1020 670 1020 700 {lab=vdd}
N 960 700 980 700 {lab=y}
N 960 700 960 800 {lab=y}
N 1020 730 1020 850 {lab=z}
N 1020 850 1020 870 {lab=z}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 900 0 1 {name=MNZ
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1060 900 1060 850 {lab=z}
N 1020 850 1060 850 {lab=z}
N 1060 850 1180 850 {lab=z}
N 1180 850 1180 900 {lab=z}
N 1180 900 1220 900 {lab=z}
C {lab_wire.sym} 1120 850 0 0 {name=l21 sig_type=std_logic lab=z}
N 1020 930 1020 1100 {lab=vss}
N 1020 900 1020 930 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 900 0 0 {name=MLS
w=600u
l=0.5u
ng=60
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 870 1260 820 {lab=vout}
C {lab_pin.sym} 1260 820 0 1 {name=l22 sig_type=std_logic lab=vout}
N 1260 930 1260 1100 {lab=vss}
N 1260 900 1260 930 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 700 0 0 {name=MXW
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1470 560 1470 670 {lab=vdd}
N 1470 670 1470 700 {lab=vdd}
N 1390 700 1430 700 {lab=y}
C {lab_pin.sym} 1390 700 0 0 {name=l23 sig_type=std_logic lab=y}
N 1470 730 1470 780 {lab=w}
C {lab_pin.sym} 1470 780 0 1 {name=l24 sig_type=std_logic lab=w}
T {MLPA: the pair's mirror, MLPA twice MLPB
(4 um and 2 um / 2 um): y falls only once fb's
side carries twice ref's, fb - ref = n Ut ln 2 in
weak inversion, 30 mV at tt (36 mV above the
settled output; design notes, 39)} 60 580 0 0 0.2 0.2 {}
T {MLPB: the mirror's diode, 2 um / 2 um,
long for matching} 600 580 0 0 0.2 0.2 {}
T {MLA: fb's device, 4 um / 2 um, matched to MLB
(8 um2 each: a few mV of offset); its gate
is in fb's pole budget (row trim_fb_pole)} 60 980 0 0 0.2 0.2 {}
T {MLB: ref's device, the same 4 um / 2 um} 580 940 0 0 0.2 0.2 {}
T {MLT: the tail, 4 um / 2 um from the bias line
nb (M1's 10 um / 2 um at about 1.2 uA): about
0.48 uA, the level term's whole standing current
(budget 0.6 uA); off with en low (nb at vss)} 520 1000 0 0 0.2 0.2 {}
T {CF: 1.2 pF (28 um x 28 um)
from vout to the mirror's
diode: a fast rise lifts yb
and trips the stage early,
so the sink starts sooner on
a 0.5 us release (design
notes, 39)} 640 820 0 0 0.2 0.2 {}
T {MX2: catches the excess over the
threshold, 0.5 um / 0.5 um: small, so
that y moves fast; off at rest (y at vdd)} 740 610 0 0 0.2 0.2 {}
T {MP2: 10 x MX2 (5 um / 0.5 um) into
the sink's diode MNZ} 1000 600 0 0 0.2 0.2 {}
T {MNZ: the sink's diode, 1 um / 0.5 um;
off at rest, z at vss} 900 960 0 0 0.2 0.2 {}
T {MLS: the level sink, 600 x MNZ (600 um / 0.5 um,
60 fingers) from vout to vss: about 1 mA at 25 mV
over the trip point (fb); off at rest} 1280 940 0 0 0.2 0.2 {}
T {MXW: 2 x MX2 (2 um / 0.5 um) into the tail
mirror's diode w, so that the slope path's sink
starts with the level term; 4 um rang 30 to 40
mV after 5 us releases (design notes, 39)} 1500 600 0 0 0.2 0.2 {}
