v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_ilim: over-current limit: a replica of the pass device, its current against vref on rppd, the excess into a diode copied into the gate} -40 -480 0 0 0.45 0.45 {}
T {MR carries 1/640 of the pass current into RS; once s passes ref (vref, 1.0 V, taken at MB's gate: no current from its 10 kOhm source)
the pair steers the tail into the diode MD, and MO copies it 64 times into the pass gate. Threshold 640 x vref / RS, about 10 mA: rppd
and vref only (not the bias current). At rest s is near 0 V, MA is off and the cell draws the tail and its diode: 2 x 0.3 uA (tt).
Figures from the limit's benches (ilim_short, ilim_onset) run on the regulator at each corner, and from hand runs (MR's ratio, the gate step).} -40 -430 0 0 0.25 0.25 {}
N -40 -300 120 -300 {lab=vdd}
N 120 -300 420 -300 {lab=vdd}
N 420 -300 920 -300 {lab=vdd}
N -40 400 310 400 {lab=vss}
N 310 400 510 400 {lab=vss}
C {iopin.sym} -40 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -40 -200 0 1 {name=p3 lab=gate}
C {ipin.sym} -40 60 0 0 {name=p4 lab=ref}
C {ipin.sym} -40 190 0 0 {name=p5 lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MR
w=5u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -40 -200 80 -200 {lab=gate}
N 120 -300 120 -230 {lab=vdd}
N 120 -230 120 -200 {lab=vdd}
N 120 -170 120 0 {lab=s}
N 120 0 120 70 {lab=s}
N 120 0 380 0 {lab=s}
C {lab_wire.sym} 250 0 0 0 {name=l1 sig_type=std_logic lab=s}
T {MR: replica, 5 um / 0.4 um: 1/640 of MP (3200 um
in 10 um fingers, same L, so the ratio holds in
every corner); its drain sits at s, about 1.0 V at
the threshold, near vout's 1.18 V at onset (L =
0.4 um: 7 % high at 1.5 V dropout, 4 % low in a
short, tt). 5 um: the short's sigma over 10
mismatch samples is 3.9 % (ff_cold)} -360 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=RS
w=1e-6
l=244e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=64k
}
N 120 130 120 160 {lab=vss}
C {lab_pin.sym} 120 160 0 0 {name=l2 sig_type=std_logic lab=vss}
T {RS: threshold resistor, 488 squares (about
64 kOhm): 640 x 1.0 V / RS = 10 mA; rppd only,
so the threshold spreads as rppd does (short
9.1 to 11.7 mA over the corners, not the bias
current's 1.86 times); 1 um wide for matching} 210 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MA
w=4u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 1 {name=MB
w=4u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 680 0 640 0 {lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l4 sig_type=std_logic lab=vss}
N 720 0 780 0 {lab=ref}
C {lab_pin.sym} 780 0 0 1 {name=l5 sig_type=std_logic lab=ref}
N -40 60 20 60 {lab=ref}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=ref}
N 680 -30 680 -60 {lab=vdd}
C {lab_pin.sym} 680 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {MA: comparator input at s, 4 um / 1 um, matched
to MB beside it; weak inversion at 0.3 uA, so the
tail moves over about 0.1 V of s (1 % of the 1 V
threshold); its share of the tail goes to MD} 200 -90 0 1 0.2 0.2 {}
T {MB: comparator input at ref (vref taken at a
gate), 4 um / 1 um, matched to MA; its share of
the tail goes to vdd} 820 30 0 0 0.2 0.2 {}
N 420 30 420 100 {lab=t}
N 680 30 680 100 {lab=t}
N 420 100 510 100 {lab=t}
N 510 100 680 100 {lab=t}
N 510 100 510 220 {lab=t}
C {lab_wire.sym} 470 100 0 0 {name=l8 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 250 0 1 {name=MN
w=2.5u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -40 190 310 190 {lab=ib}
N 310 190 310 220 {lab=ib}
N 310 190 400 190 {lab=ib}
N 400 190 400 250 {lab=ib}
N 350 250 400 250 {lab=ib}
N 400 250 470 250 {lab=ib}
N 310 250 310 280 {lab=vss}
N 310 280 310 400 {lab=vss}
T {MN: diode of ib_lim (the bias cell's M7,
0.3 uA at tt, 0.21 to 0.40 uA over the
corners); 2.5 um / 2 um as M7 is} -20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 490 250 0 0 {name=MT
w=2.5u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 510 250 510 280 {lab=vss}
N 510 280 510 400 {lab=vss}
T {MT: tail, 1:1 with MN: 0.3 uA (tt); with
MN the cell's whole rest current, 0.6 uA
(no-load budget 0.8 uA at tt)} 600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MD
w=0.3u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 -300 420 -230 {lab=vdd}
N 420 -230 420 -200 {lab=vdd}
N 420 -170 420 -120 {lab=a}
N 420 -120 420 -30 {lab=a}
N 380 -200 360 -200 {lab=a}
N 360 -200 360 -120 {lab=a}
N 360 -120 420 -120 {lab=a}
N 420 -120 860 -120 {lab=a}
N 860 -120 860 -200 {lab=a}
N 860 -200 880 -200 {lab=a}
C {lab_wire.sym} 700 -120 0 0 {name=l9 sig_type=std_logic lab=a}
T {MD: the excess diode: MA's share of
the tail flows here, never into a high-
impedance node; 0.3 um / 0.4 um, the
kit's least, so that with MO its node's
pole stays above the limit loop's
crossover (a 1 uA step into the gate
in a short overshoots 5 to 23 % over
the corners; 37 to 49 % with MD at
0.5 / 0.5 and MO at 32 / 0.5)} 560 -292 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MO
w=19.2u
l=0.4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 -300 920 -230 {lab=vdd}
N 920 -230 920 -200 {lab=vdd}
N 920 -170 920 0 {lab=gate}
N 920 0 1000 0 {lab=gate}
C {lab_pin.sym} 1000 0 0 1 {name=l10 sig_type=std_logic lab=gate}
T {MO: pull-up into the pass gate, 64 x MD
(19.2 um / 0.4 um in four fingers): up to
64 x the tail, 19 uA at tt (13.6 at
ss_cold, 25 at ff_hot), more than the
amplifier at full imbalance (3 ib) and
the dip boost (5 to 13 uA) together} 960 -100 0 0 0.2 0.2 {}
