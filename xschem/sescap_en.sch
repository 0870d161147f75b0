v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_en: the enable, en (1.2 V logic: low at most 0.3 V, high at least 0.9 V) to the input's domain, and the pass gate's pull-up} -40 -520 0 0 0.45 0.45 {}
T {A latch of two cross-coupled inverters on vdd (P1 N1, P2 N2), set by NS (gate en) and reset by NR, whose gate is the inverse of en made by IP IN
on vout: it exists only while the regulator runs, which is when a falling en must turn it off; the latch then holds the off state with vout gone.
en_v is vdd while enabled, 0 while off; enb_v the reverse. Off: the pass gate is pulled to vdd (PU), the bias is held off (sescap_bias).
No device carries static current in either state; sizes from transients of the regulator at the five corners, en at 0.3 and 0.9 V.} -40 -470 0 0 0.25 0.25 {}
N -40 -320 720 -320 {lab=vdd}
N 720 -320 1420 -320 {lab=vdd}
N 1420 -320 1920 -320 {lab=vdd}
N -40 400 220 400 {lab=vss}
N 220 400 720 400 {lab=vss}
N 720 400 920 400 {lab=vss}
N 920 400 1120 400 {lab=vss}
N 1120 400 1420 400 {lab=vss}
N 1420 400 1620 400 {lab=vss}
C {iopin.sym} -40 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -40 80 0 0 {name=p3 lab=en}
C {ipin.sym} -40 -120 0 0 {name=p4 lab=vout}
C {opin.sym} 2300 0 0 0 {name=p5 lab=gate}
C {opin.sym} 2300 100 0 0 {name=p6 lab=en_v}
C {opin.sym} 2300 180 0 0 {name=p7 lab=enb_v}
N -40 -120 220 -120 {lab=vout}
N -40 80 100 80 {lab=en}
N 100 0 100 80 {lab=en}
N 100 80 100 160 {lab=en}
N 100 0 180 0 {lab=en}
N 100 160 180 160 {lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=IP
w=0.5u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 -120 220 -30 {lab=vout}
N 220 -30 220 0 {lab=vout}
N 220 30 220 80 {lab=enl_b}
N 220 80 220 130 {lab=enl_b}
N 220 80 380 80 {lab=enl_b}
C {lab_pin.sym} 380 80 0 1 {name=l1 sig_type=std_logic lab=enl_b}
T {IP: inverter's pull-up on vout, 0.5 um / 2 um:
en at 0.9 V leaves it 0.3 V of drive, under 1 nA;
with en low it lifts NR's gate to vout} 260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=IN
w=0.5u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 160 220 190 {lab=vss}
N 220 190 220 400 {lab=vss}
T {IN: inverter's pull-down, 0.5 um / 1 um:
with en at 0.9 V it holds NR off against IP's
leakage; carries nothing with vout gone} 260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=P2
w=0.5u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 720 -320 720 -230 {lab=vdd}
N 720 -230 720 -200 {lab=vdd}
N 720 -170 720 60 {lab=en_v}
N 680 -200 620 -200 {lab=enb_v}
C {lab_pin.sym} 620 -200 0 0 {name=l2 sig_type=std_logic lab=enb_v}
T {P2: en_v's pull-up, 0.5 um / 8 um: a quarter of
P1's strength so that the latch powers up off with
en low (input ramps of the iq_off bench), and weak
enough for NR on vout to pull it down} 540 -300 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=N2
w=0.5u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 60 720 130 {lab=en_v}
N 720 160 720 190 {lab=vss}
N 720 190 720 400 {lab=vss}
N 680 160 620 160 {lab=enb_v}
C {lab_pin.sym} 620 160 0 0 {name=l3 sig_type=std_logic lab=enb_v}
T {N2: holds en_v at 0 while off, 0.5 um / 2 um:
nothing else holds it once vout is gone} 740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 160 0 0 {name=NR
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 60 920 60 {lab=en_v}
N 920 60 920 130 {lab=en_v}
N 920 160 920 190 {lab=vss}
N 920 190 920 400 {lab=vss}
N 880 160 840 160 {lab=enl_b}
C {lab_pin.sym} 840 160 0 0 {name=l4 sig_type=std_logic lab=enl_b}
T {NR: reset, 2 um / 1 um: its gate at vout
(1.2 V) overpowers P2 many times over} 860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 160 0 0 {name=NC
w=4u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 60 1060 60 {lab=en_v}
N 1060 60 1060 160 {lab=en_v}
N 1060 160 1080 160 {lab=en_v}
N 1120 130 1120 160 {lab=vss}
N 1120 160 1120 190 {lab=vss}
N 1120 190 1120 400 {lab=vss}
C {lab_wire.sym} 800 60 0 0 {name=l5 sig_type=std_logic lab=en_v}
T {NC: gate capacitor on en_v, 4 um / 4 um
(about 0.1 pF): en_v lags enb_v as the
input ramps, so the latch powers up off} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=P1
w=1u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1420 -320 1420 -230 {lab=vdd}
N 1420 -230 1420 -200 {lab=vdd}
N 1420 -170 1420 60 {lab=enb_v}
N 1380 -200 1340 -200 {lab=en_v}
C {lab_pin.sym} 1340 -200 0 0 {name=l6 sig_type=std_logic lab=en_v}
T {P1: enb_v's pull-up, 1 um / 4 um: four times
P2 (power-up off), and a few uA at most so that
NS with en at 0.9 V pulls it down (ss_cold)} 1460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=N1
w=0.5u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 60 1420 130 {lab=enb_v}
N 1420 160 1420 190 {lab=vss}
N 1420 190 1420 400 {lab=vss}
N 1380 160 1340 160 {lab=en_v}
C {lab_pin.sym} 1340 160 0 0 {name=l7 sig_type=std_logic lab=en_v}
T {N1: holds enb_v at 0 while enabled,
0.5 um / 2 um, beside NS} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=NS
w=4u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 60 1620 60 {lab=enb_v}
N 1620 60 1620 130 {lab=enb_v}
N 1620 160 1620 190 {lab=vss}
N 1620 190 1620 400 {lab=vss}
N 1580 160 1540 160 {lab=en}
C {lab_pin.sym} 1540 160 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_wire.sym} 1500 60 0 0 {name=l9 sig_type=std_logic lab=enb_v}
T {NS: set, 4 um / 1 um: with en at 0.9 V it sinks
several times P1's current at every corner; with
en at 0.3 V it leaks 8 nA at ff_hot (0.2 nA at tt)} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=PU
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1920 -320 1920 -230 {lab=vdd}
N 1920 -230 1920 -200 {lab=vdd}
N 1920 -170 1920 0 {lab=gate}
N 1920 0 2300 0 {lab=gate}
N 1880 -200 1840 -200 {lab=en_v}
C {lab_pin.sym} 1840 -200 0 0 {name=l10 sig_type=std_logic lab=en_v}
T {PU: the pass gate's pull-up while off, 2 um / 0.5 um:
the amplifier's output floats with the bias off; off
(gate at vdd) while enabled} 1960 -150 0 0 0.2 0.2 {}
N 2200 100 2300 100 {lab=en_v}
C {lab_pin.sym} 2200 100 0 0 {name=l11 sig_type=std_logic lab=en_v}
N 2200 180 2300 180 {lab=enb_v}
C {lab_pin.sym} 2200 180 0 0 {name=l12 sig_type=std_logic lab=enb_v}
