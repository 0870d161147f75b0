v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_rel: release path, a rail sink that is off at rest} -40 -480 0 0 0.45 0.45 {}
T {A fast rise of vout lifts vhp (the high-pass network's node). The sensor MS copies the network's diode from vhp
against the threshold current ith (1.25 times its rest current, from the bias); only the excess flows in the
diode MX, and MR, MD and MK copy it 20 x 250 times into a sink from vout to vss. R1 with MK's gate lets the sink
build up over about 0.15 us, so it eases the rail's rise rather than notching it (design notes, 16).} -40 -430 0 0 0.25 0.25 {}
C {iopin.sym} -40 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 400 0 1 {name=p2 lab=vss}
C {iopin.sym} 1400 0 0 0 {name=p3 lab=vout}
C {ipin.sym} -40 160 0 0 {name=p4 lab=vhp}
C {ipin.sym} -40 -100 0 0 {name=p5 lab=ith}
N -40 -320 320 -320 {lab=vdd}
N 320 -320 620 -320 {lab=vdd}
N -40 400 320 400 {lab=vss}
N 320 400 620 400 {lab=vss}
N 620 400 1140 400 {lab=vss}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MS
w=1u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -100 320 130 {lab=ith}
N -40 160 280 160 {lab=vhp}
N 320 160 320 190 {lab=vss}
N 320 190 320 400 {lab=vss}
T {MS: sensor, 1 um / 2 um against the network's
4 um / 2 um diode: 0.3 uA at rest (tt), the path's
whole standing current; L = 2 um as the diode's,
so the ratio to ith holds over the corners} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -220 0 0 {name=MR
w=20u
l=0.5u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 -320 620 -250 {lab=vdd}
N 620 -250 620 -220 {lab=vdd}
N 580 -220 540 -220 {lab=ith}
N 540 -220 540 -100 {lab=ith}
N 620 -190 620 60 {lab=w}
T {MR: first copy, 20 x MX (20 um / 0.5 um):
carries the current gain where the currents
are small, so that MX's node stays light} 650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 160 0 1 {name=MD
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 60 620 130 {lab=w}
N 660 160 700 160 {lab=w}
N 700 160 700 60 {lab=w}
N 620 60 700 60 {lab=w}
N 620 160 620 190 {lab=vss}
N 620 190 620 400 {lab=vss}
T {MD: diode of the sink mirror, 2 um / 0.5 um} 700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=R1
w=0.5e-6
l=292e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=150k
}
N 700 60 900 60 {lab=w}
C {lab_wire.sym} 780 60 0 0 {name=l1 sig_type=std_logic lab=w}
N 900 60 900 90 {lab=w}
N 900 150 900 160 {lab=wf}
T {R1: 150 kOhm (584 squares) with
MK's gate, about 0.15 us: the sink
eases in; 50 kOhm notched the rise
and 600 kOhm came too late
(design notes, 16)} 920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 160 0 0 {name=MK
w=500u
l=0.5u
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 160 1100 160 {lab=wf}
C {lab_wire.sym} 1000 160 0 0 {name=l2 sig_type=std_logic lab=wf}
N 1140 130 1140 0 {lab=vout}
N 1140 0 1400 0 {lab=vout}
N 1140 160 1140 190 {lab=vss}
N 1140 190 1140 400 {lab=vss}
T {MK: the sink, 250 x MD (500 um / 0.5 um, 50 fingers):
up to 0.5 mA out of the rail on the release
(load_step, every corner); off at rest} 1160 200 0 0 0.2 0.2 {}
