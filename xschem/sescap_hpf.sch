v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sescap_hpf: high-pass boost network} -40 -300 0 0 0.45 0.45 {}
T {Cf from vout to vhp, Rf and a diode-connected NMOS to vss; ib from the bias cell enters at the diode,
so vhp rests at the diode's Vgs and a fast edge of vout moves it by Cf / (Cf + C at vhp).} -40 -260 0 0 0.25 0.25 {}
C {ipin.sym} -40 0 0 0 {name=p1 lab=vout}
C {opin.sym} 620 0 0 0 {name=p2 lab=vhp}
C {ipin.sym} -40 110 0 0 {name=p3 lab=ib}
C {iopin.sym} -40 260 0 1 {name=p4 lab=vss}
N -40 0 70 0 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 100 0 3 0 {name=C1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
T {C1: Cf = 2 pF: tau_hp = Cf (Rf + 1/gm)
~ 0.5 us, longer than the 500 ns edge} -40 -170 0 0 0.2 0.2 {}
N 130 0 250 0 {lab=vhp}
N 250 0 620 0 {lab=vhp}
C {sg13g2_pr/rppd.sym} 250 60 0 0 {name=R1
w=0.5e-6
l=380e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=195.4k
}
N 250 0 250 30 {lab=vhp}
T {R1: Rf ~ 200 kOhm (760 squares):
with Cf, tau_hp ~ 0.5 us; no DC flows
in it, so vhp sits at the diode's Vgs} 440 36 0 0 0.2 0.2 {}
N 250 90 250 110 {lab=ib}
N 250 110 250 130 {lab=ib}
N -40 110 180 110 {lab=ib}
N 180 110 250 110 {lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 160 0 0 {name=M1
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 210 160 180 160 {lab=ib}
N 180 160 180 110 {lab=ib}
N 250 160 250 190 {lab=vss}
N 250 190 250 260 {lab=vss}
N -40 260 250 260 {lab=vss}
T {M1: diode at about 1.2 uA (tt); 4 um / 2 um,
the unit that the amplifier's sensors
mirror from vhp} 440 134 0 0 0.2 0.2 {}
