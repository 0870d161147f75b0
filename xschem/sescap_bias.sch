v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_bias: constant-gm (beta-multiplier) bias on an rppd resistor, with start-up} -40 -440 0 0 0.45 0.45 {}
T {Start-up: S1 pulls s up while the bias is off; S3 then pulls p down and feeds nb. Once nb is up, S2 holds s low and S3 is off.
Sizes are at the measured bias of about 1.2 uA (tt); s and I(S3) are from a transient of the regulator with a 10 us input ramp.
Enable (en_v, enb_v from sescap_en, in vdd's domain): while off, S1 is off, E1 holds p at vdd, E2 holds nb and E3 holds s at vss, so no branch conducts.} -40 -390 0 0 0.25 0.25 {}
N -40 -320 120 -320 {lab=vdd}
N 120 -320 800 -320 {lab=vdd}
N 800 -320 1400 -320 {lab=vdd}
N 1400 -320 1820 -320 {lab=vdd}
N 1820 -320 2120 -320 {lab=vdd}
N -40 400 120 400 {lab=vss}
N 120 400 800 400 {lab=vss}
N 800 400 1400 400 {lab=vss}
C {iopin.sym} -40 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 400 0 1 {name=p2 lab=vss}
C {opin.sym} 2400 100 0 0 {name=p3 lab=ib_ea}
C {opin.sym} 2400 20 0 0 {name=p4 lab=ib_hp}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=S1
w=0.3u
l=100u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 120 -320 120 -250 {lab=vdd}
N 120 -250 120 -220 {lab=vdd}
N 80 -220 40 -220 {lab=vss}
C {lab_pin.sym} 40 -220 0 0 {name=l1 sig_type=std_logic lab=enb_v}
N 120 -190 120 -20 {lab=s}
N 120 -20 120 130 {lab=s}
T {S1: pull-up, 0.3 um / 100 um so that it is
weak: 62 nA at tt, 27 to 118 nA over
corners once running (0.5/40 drew 0.1 to
0.42 uA and beat S2 at ff_cold); its gate
is enb_v, so the enable switches it off} 210 -246 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 160 0 1 {name=S2
w=4u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 120 160 120 190 {lab=vss}
N 120 190 120 400 {lab=vss}
N 160 160 240 160 {lab=nb}
N 240 160 240 90 {lab=nb}
N 240 90 800 90 {lab=nb}
C {lab_wire.sym} 400 90 0 0 {name=l5 sig_type=std_logic lab=nb}
T {S2: sense, 4 um / 1 um: mirrors nb at 0.8 x M1,
several times S1's current, so s sits low once
the bias runs: 4 mV at tt, 2 to 8 mV over
corners (8 mV at ff_cold; 1.27 V with 2/1)} 260 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -20 0 0 {name=S3
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 120 -20 860 -20 {lab=s}
C {lab_wire.sym} 400 -20 0 0 {name=l4 sig_type=std_logic lab=s}
N 900 -50 900 -140 {lab=p}
N 900 10 900 60 {lab=nb}
N 900 -20 1000 -20 {lab=vss}
C {lab_pin.sym} 1000 -20 0 1 {name=l2 sig_type=std_logic lab=vss}
T {S3: kick, 2 um / 1 um: with s high it pulls
p down and feeds nb; the regulator settles
9.5 to 12.8 us after the 10 us input ramp
starts (five corners). Off once running: at
most 10 fA at every corner (4.4 nA at
ff_cold with S1 0.5/40, S2 2/1)} 1050 -46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -220 0 1 {name=M3
w=10u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 800 -320 800 -250 {lab=vdd}
N 800 -250 800 -220 {lab=vdd}
N 800 -190 800 60 {lab=nb}
N 800 60 800 90 {lab=nb}
N 800 90 800 130 {lab=nb}
T {M3: mirror into the unit side, 1:1;
L = 2 um for mirror accuracy and
output resistance} 710 -246 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -220 0 0 {name=M4
w=10u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1400 -320 1400 -250 {lab=vdd}
N 1400 -250 1400 -220 {lab=vdd}
N 1400 -190 1400 -140 {lab=p}
N 1400 -140 1400 -100 {lab=p}
N 1400 -100 1400 130 {lab=p}
N 1400 -140 900 -140 {lab=p}
C {lab_wire.sym} 1100 -140 0 0 {name=l6 sig_type=std_logic lab=p}
N 900 -140 900 -220 {lab=p}
N 840 -220 900 -220 {lab=p}
N 900 -220 1360 -220 {lab=p}
T {M4: diode of the multiplier, the
size of M3, M5 and M6 so that
every copy is 1:1} 1490 -246 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 160 0 1 {name=M1
w=10u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 160 800 190 {lab=vss}
N 800 190 800 400 {lab=vss}
N 800 60 900 60 {lab=nb}
N 900 60 900 160 {lab=nb}
N 840 160 900 160 {lab=nb}
N 900 160 1360 160 {lab=nb}
T {M1: unit of the multiplier; 10 um
wide so 1.2 uA is weak inversion
(gm/I ~ 20); L = 2 um to match M2} 710 134 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 160 0 0 {name=M2
w=10u
l=2u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
N 1400 190 1400 240 {lab=nr}
C {lab_pin.sym} 1400 215 0 0 {name=l7 sig_type=std_logic lab=nr}
N 1400 160 1500 160 {lab=vss}
C {lab_pin.sym} 1500 160 0 1 {name=l3 sig_type=std_logic lab=vss}
T {M2: K = 8 units of M1: I = n Ut ln(8) / R
in weak inversion, so devices fed from
here have gm ~ ln(8) / R (constant gm)} 1550 134 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 270 0 1 {name=R1
w=0.5e-6
l=120e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=61.8k
}
N 1400 300 1400 400 {lab=vss}
T {R1: R of the multiplier, 240 squares:
about 1.2 uA at tt (0.85 to 1.58 uA over
corners); rppd like the divider so that
gm of the amplifier and the no-load
pole track} 1430 236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -220 0 0 {name=M5
w=10u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 -320 1820 -250 {lab=vdd}
N 1820 -250 1820 -220 {lab=vdd}
N 1400 -100 1760 -100 {lab=p}
N 1760 -100 1760 -220 {lab=p}
N 1760 -220 1780 -220 {lab=p}
N 1820 -190 1820 100 {lab=ib_ea}
N 1820 100 2400 100 {lab=ib_ea}
T {M5: about 1.2 uA (tt) into
the amplifier's bias diode;
1:1 copy of M4} 1835 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -220 0 0 {name=M6
w=10u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 -320 2120 -250 {lab=vdd}
N 2120 -250 2120 -220 {lab=vdd}
N 1760 -100 2060 -100 {lab=p}
N 2060 -100 2060 -220 {lab=p}
N 2060 -220 2080 -220 {lab=p}
N 2120 -190 2120 20 {lab=ib_hp}
N 2120 20 2400 20 {lab=ib_hp}
T {M6: about 1.2 uA (tt) into
the high-pass network's
diode; 1:1 copy of M4} 2135 -80 0 0 0.2 0.2 {}
C {opin.sym} 2900 -140 0 0 {name=p7 lab=ib_rel}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -220 0 0 {name=M8
w=3.05u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2500 -320 2760 -320 {lab=vdd}
N 2760 -320 2760 -250 {lab=vdd}
N 2760 -250 2760 -220 {lab=vdd}
C {lab_pin.sym} 2680 -220 0 0 {name=l19 sig_type=std_logic lab=p}
N 2680 -220 2720 -220 {lab=p}
N 2760 -190 2760 -140 {lab=ib_rel}
N 2760 -140 2900 -140 {lab=ib_rel}
T {M8: the release path's threshold, 3.05 um / 2 um:
0.37 uA (tt), 1.3 times the release sensor's rest
current (1.07 times let a 0.85 um sensor conduct at
rest at ff_cold); a copy of M4 as the high-pass
network's diode is, so the ratio holds over corners} 2780 -300 0 0 0.2 0.2 {}
T {Enable: the core held off while enb_v is high} -40 470 0 0 0.3 0.3 {}
C {ipin.sym} -40 540 0 0 {name=p5 lab=en_v}
N -40 540 60 540 {lab=en_v}
C {lab_pin.sym} 60 540 0 1 {name=l8 sig_type=std_logic lab=en_v}
C {ipin.sym} -40 600 0 0 {name=p6 lab=enb_v}
N -40 600 60 600 {lab=enb_v}
C {lab_pin.sym} 60 600 0 1 {name=l9 sig_type=std_logic lab=enb_v}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 640 0 0 {name=E1
w=1u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 560 320 610 {lab=vdd}
N 320 610 320 640 {lab=vdd}
C {lab_pin.sym} 320 560 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 320 670 320 720 {lab=p}
C {lab_pin.sym} 320 720 0 0 {name=l11 sig_type=std_logic lab=p}
N 280 640 240 640 {lab=en_v}
C {lab_pin.sym} 240 640 0 0 {name=l12 sig_type=std_logic lab=en_v}
T {E1: holds p at vdd while off, 1 um / 1 um,
so M3 to M6 are off; its leakage into M4
while running is under 1 pA} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=E2
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 560 820 610 {lab=nb}
C {lab_pin.sym} 820 560 0 0 {name=l13 sig_type=std_logic lab=nb}
N 820 640 820 670 {lab=vss}
N 820 670 820 720 {lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l14 sig_type=std_logic lab=vss}
N 780 640 740 640 {lab=enb_v}
C {lab_pin.sym} 740 640 0 0 {name=l15 sig_type=std_logic lab=enb_v}
T {E2: holds nb at vss while off, 1 um / 1 um,
so M1, M2 and S2 are off and the core
cannot hold its running state} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 640 0 0 {name=E3
w=1u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1320 560 1320 610 {lab=s}
C {lab_pin.sym} 1320 560 0 0 {name=l16 sig_type=std_logic lab=s}
N 1320 640 1320 670 {lab=vss}
N 1320 670 1320 720 {lab=vss}
C {lab_pin.sym} 1320 720 0 0 {name=l17 sig_type=std_logic lab=vss}
N 1280 640 1240 640 {lab=enb_v}
C {lab_pin.sym} 1240 640 0 0 {name=l18 sig_type=std_logic lab=enb_v}
T {E3: holds s at vss while off, 1 um / 1 um,
so the kick S3 stays off with p and nb
clamped; S1 is off, so this leaks nothing} 1360 740 0 0 0.2 0.2 {}
C {opin.sym} 2700 -60 0 0 {name=p5 lab=ib_lim}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -220 0 0 {name=M7
w=2.5u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 -320 2500 -320 {lab=vdd}
N 2500 -320 2500 -250 {lab=vdd}
N 2500 -250 2500 -220 {lab=vdd}
N 2060 -100 2440 -100 {lab=p}
N 2440 -100 2440 -220 {lab=p}
N 2440 -220 2460 -220 {lab=p}
N 2500 -190 2500 -60 {lab=ib_lim}
N 2500 -60 2700 -60 {lab=ib_lim}
T {M7: about 0.3 uA (tt, 0.21 to 0.40
over corners) into the current
limit's tail diode: a quarter copy
of M4 (W / 4, same L)} 2520 -170 0 0 0.2 0.2 {}
C {opin.sym} 2400 180 0 0 {name=p8 lab=nb}
N 2340 180 2400 180 {lab=nb}
C {lab_pin.sym} 2340 180 0 0 {name=l20 sig_type=std_logic lab=nb}
T {nb: the bias's NMOS gate line (M1's diode), out to the release path's level term} 2100 220 0 0 0.2 0.2 {}
