v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_ea: symmetrical OTA, NMOS input pair, class-AB output on the pass gate with a dead-zone boost from vhp} -480 -600 0 0 0.45 0.45 {}
T {Core: M1/M2 into diode loads M3/M4, copied 1.5 x by M5 (pull-up) and by M6 into the NMOS mirror M7/M8 (pull-down); out drives the pass gate.
Boost: vhp (the high-pass node) drives the sensors MB1 and MB2 against thresholds PI1 and PI2 copied from the load M4. At rest x stays high and y low,
so MQ1 and MQ2 are off (dead zone); a rising vout pulls x low and MQ1 charges the gate, a dipping vout lets y rise and MQ2 discharges it.} -480 -560 0 0 0.25 0.25 {}
C {iopin.sym} -480 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -480 460 0 1 {name=p2 lab=vss}
C {ipin.sym} -480 30 0 0 {name=p3 lab=ref}
C {ipin.sym} -480 80 0 0 {name=p4 lab=fb}
C {ipin.sym} -480 140 0 0 {name=p5 lab=ib}
C {ipin.sym} -480 200 0 0 {name=p6 lab=vhp}
C {opin.sym} 2900 30 0 0 {name=p7 lab=out}
N -480 -420 0 -420 {lab=vdd}
N 0 -420 420 -420 {lab=vdd}
N 420 -420 880 -420 {lab=vdd}
N 880 -420 1120 -420 {lab=vdd}
N 1120 -420 1720 -420 {lab=vdd}
N 1720 -420 2020 -420 {lab=vdd}
N 2020 -420 2320 -420 {lab=vdd}
N 2320 -420 2620 -420 {lab=vdd}
N -480 460 0 460 {lab=vss}
N 0 460 480 460 {lab=vss}
N 480 460 720 460 {lab=vss}
N 720 460 1120 460 {lab=vss}
N 1120 460 1720 460 {lab=vss}
N 1720 460 2020 460 {lab=vss}
N 2020 460 2320 460 {lab=vss}
N 2320 460 2620 460 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -300 0 1 {name=M6
w=15u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 0 -420 0 -330 {lab=vdd}
N 0 -330 0 -300 {lab=vdd}
N 0 -270 0 260 {lab=c}
N 0 260 0 300 {lab=c}
T {M6: B = 1.5 into the NMOS mirror,
matched to M5 so that the output
stage balances} -110 -326 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M4
w=10u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 -420 420 -330 {lab=vdd}
N 420 -330 420 -300 {lab=vdd}
N 40 -300 200 -300 {lab=b}
N 200 -300 380 -300 {lab=b}
N 420 -270 420 -200 {lab=b}
N 420 -200 200 -200 {lab=b}
N 200 -200 200 -300 {lab=b}
C {lab_wire.sym} 300 -200 0 0 {name=l1 sig_type=std_logic lab=b}
N 420 -200 420 0 {lab=b}
T {M4: load diode, ref side, matched to M3;
also the reference of the sensor
thresholds PI1 and PI2} 535 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 1 {name=M3
w=10u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 880 -420 880 -330 {lab=vdd}
N 880 -330 880 -300 {lab=vdd}
N 920 -300 1000 -300 {lab=a}
N 1000 -300 1080 -300 {lab=a}
N 880 -270 880 -200 {lab=a}
N 880 -200 1000 -200 {lab=a}
N 1000 -200 1000 -300 {lab=a}
C {lab_wire.sym} 940 -200 0 0 {name=l2 sig_type=std_logic lab=a}
N 880 -200 880 0 {lab=a}
T {M3: load diode, fb side; 10 um / 2 um,
long for mirror matching (offset) and
so that M5 copies it accurately} 535 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 30 0 0 {name=M2
w=20u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -480 30 380 30 {lab=ref}
N 420 60 420 110 {lab=tail}
N 420 30 510 30 {lab=vss}
C {lab_pin.sym} 510 30 0 1 {name=l3 sig_type=std_logic lab=vss}
T {M2: input, ref side, matched to M1} 535 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 30 0 1 {name=M1
w=20u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 880 60 880 110 {lab=tail}
N 880 30 790 30 {lab=vss}
C {lab_pin.sym} 790 30 0 0 {name=l4 sig_type=std_logic lab=vss}
N 920 30 960 30 {lab=fb}
C {lab_pin.sym} 960 30 0 1 {name=l5 sig_type=std_logic lab=fb}
T {M1: input, fb side, about 1.2 uA: 20 um /
2 um, weak inversion for gm/I (crossover
~0.5 MHz with Cc = 8 pF), large for
offset and 1/f noise} 535 -130 0 0 0.2 0.2 {}
N 420 110 720 110 {lab=tail}
N 720 110 880 110 {lab=tail}
C {lab_wire.sym} 560 110 0 0 {name=l6 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 1 {name=MB
w=10u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -480 140 480 140 {lab=ib}
N 480 140 600 140 {lab=ib}
N 480 140 480 170 {lab=ib}
N 600 140 600 200 {lab=ib}
N 520 200 600 200 {lab=ib}
N 600 200 680 200 {lab=ib}
N 480 200 480 230 {lab=vss}
N 480 230 480 460 {lab=vss}
T {MB: bias diode for the bias cell's
current (about 1.2 uA at tt);
10 um / 2 um as the tail units} 370 174 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MT
w=10u
l=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 720 170 720 110 {lab=tail}
N 720 200 720 230 {lab=vss}
N 720 230 720 460 {lab=vss}
T {MT: tail, 2 units of MB:
about 2.4 uA (tt); L = 2 um
for output resistance} 840 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 330 0 1 {name=M7
w=20u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 0 330 0 360 {lab=vss}
N 0 360 0 460 {lab=vss}
N 0 260 100 260 {lab=c}
N 100 260 100 330 {lab=c}
N 40 330 100 330 {lab=c}
N 100 330 1080 330 {lab=c}
C {lab_wire.sym} 250 330 0 0 {name=l7 sig_type=std_logic lab=c}
T {M7: NMOS mirror diode,
matched to M8} -110 304 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=M5
w=15u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1120 -420 1120 -330 {lab=vdd}
N 1120 -330 1120 -300 {lab=vdd}
N 1120 -270 1120 30 {lab=out}
N 1120 30 1120 300 {lab=out}
N 1120 30 1220 30 {lab=out}
C {lab_pin.sym} 1220 30 0 1 {name=l8 sig_type=std_logic lab=out}
T {M5: pull-up, B = 1.5 (about 1.8 uA
at tt): out rises when fb > ref;
B sets gm of the amplifier and so
the crossover} 1240 -326 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 330 0 0 {name=M8
w=20u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 330 1120 360 {lab=vss}
N 1120 360 1120 460 {lab=vss}
T {M8: pull-down, about 1.8 uA (tt);
L = 4 um for output resistance: at
L = 2 um the gain with the gate at
0.3 V was 43-44 dB (R7: >= 46)} 1240 304 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=PI1
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1720 -420 1720 -330 {lab=vdd}
N 1720 -330 1720 -300 {lab=vdd}
N 1680 -300 1640 -300 {lab=b}
C {lab_pin.sym} 1640 -300 0 0 {name=l9 sig_type=std_logic lab=b}
N 1720 -270 1720 -150 {lab=x}
N 1720 -150 1720 300 {lab=x}
T {PI1: rise threshold, ~1.1 uA (tt);
L = 1 um, 4 um2, tracks MB1
over corners} 1735 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 330 0 0 {name=MB1
w=3u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1720 330 1720 360 {lab=vss}
N 1720 360 1720 460 {lab=vss}
N 1680 330 1640 330 {lab=vhp}
C {lab_pin.sym} 1640 330 0 0 {name=l10 sig_type=std_logic lab=vhp}
T {MB1: rise sensor, ~0.5 uA from
vhp, 1/2.1 to 1/2.4 of PI1 over
corners, so x rests high;
12 um2 for matching} 1735 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=PI2
w=8u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 -420 2020 -330 {lab=vdd}
N 2020 -330 2020 -300 {lab=vdd}
N 1980 -300 1940 -300 {lab=b}
C {lab_pin.sym} 1940 -300 0 0 {name=l11 sig_type=std_logic lab=b}
N 2020 -270 2020 200 {lab=y}
N 2020 200 2020 300 {lab=y}
T {PI2: dip threshold, ~2.2 uA (tt);
L = 1 um: at L = 0.5 um the
threshold ratio spread 2.0 to 3.4
over corners} 2035 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 330 0 0 {name=MB2
w=12u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 330 2020 360 {lab=vss}
N 2020 360 2020 460 {lab=vss}
N 1980 330 1940 330 {lab=vhp}
C {lab_pin.sym} 1940 330 0 0 {name=l12 sig_type=std_logic lab=vhp}
T {MB2: dip sensor, ~5 uA from vhp,
2.1 to 2.3 x PI2 over corners, so
y rests low; 12 um2 so that mismatch
cannot close the dead zone (it did,
1 in 300 at ss_cold, at 2 um2)} 2035 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -300 0 0 {name=MX
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2320 -420 2320 -330 {lab=vdd}
N 2320 -330 2320 -300 {lab=vdd}
N 1720 -150 2250 -150 {lab=x}
N 2250 -150 2320 -150 {lab=x}
N 2280 -300 2250 -300 {lab=x}
N 2250 -300 2250 -150 {lab=x}
N 2320 -270 2320 -150 {lab=x}
C {lab_wire.sym} 1800 -150 0 0 {name=l13 sig_type=std_logic lab=x}
T {MX: rise diode, conducts only
the excess of MB1 over PI1
(dead zone); 2 um / 0.5 um,
the unit of MQ1} 2335 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 330 0 0 {name=MY
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2320 330 2320 360 {lab=vss}
N 2320 360 2320 460 {lab=vss}
N 2020 200 2250 200 {lab=y}
N 2250 200 2320 200 {lab=y}
N 2280 330 2250 330 {lab=y}
N 2250 330 2250 200 {lab=y}
N 2320 200 2320 300 {lab=y}
C {lab_wire.sym} 2120 200 0 0 {name=l14 sig_type=std_logic lab=y}
T {MY: dip diode, conducts only
the shortfall of MB2 below PI2
(dead zone); 2 um / 0.5 um,
the unit of MQ2} 2335 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MQ1
w=8u
l=0.5u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2620 -420 2620 -330 {lab=vdd}
N 2620 -330 2620 -300 {lab=vdd}
N 2320 -150 2500 -150 {lab=x}
N 2500 -150 2500 -300 {lab=x}
N 2500 -300 2580 -300 {lab=x}
N 2620 -270 2620 30 {lab=out}
N 2620 30 2620 300 {lab=out}
N 2620 30 2900 30 {lab=out}
T {MQ1: rise boost, K = 4 x MX:
pushes current into the gate
when vout rises; K = 20 stepped
the gate and notched the rising
edge into a ring (review D1)} 2730 -326 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 330 0 0 {name=MQ2
w=10u
l=0.5u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2620 330 2620 360 {lab=vss}
N 2620 360 2620 460 {lab=vss}
N 2320 200 2500 200 {lab=y}
N 2500 200 2500 330 {lab=y}
N 2500 330 2580 330 {lab=y}
T {MQ2: dip boost, K = 5 x MY:
at most ~11 uA out of the gate;
K = 18 (1.2 mS when on) rang at
20 MHz with the gate and rail on
the loading edge (review D1)} 2730 304 0 0 0.2 0.2 {}
