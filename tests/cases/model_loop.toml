# Small-signal loops for the model's own loop gain (sescap/model.py, loop_gain and
# loop_params; tests/test_model.py).

# [probe]: the network of tests/cases/model_loop.cir, near the regulator at typical with
# no load (the model bench's slopes there): the model's T must equal Tian's two-run loop
# gain of an ngspice run of that deck.
[probe]
gm_ea = 37.6e-6
go_ea = 68e-9
tau_ea = 11e-9
gm_p = 0.62e-3
gds_p = 4.1e-6
cgg = 2.9e-12
cgd = 0.54e-12
cc = 8e-12
cz = 8e-12
rz = 3.67e3
beta = 0.8333333333333334
r_div = 49.4e3
c_load = 100e-12
rtol = 1e-6

# [two_pole]: no Miller network (Cc = Cz = 0, Rz a short of 1 mOhm), no gate-drain
# capacitance and no amplifier pole, so
#   T(s) = T0 / ((1 + s / w1) (1 + s / w2)),  T0 = gm_ea beta gm_p / (go_ea gout),
#   w1 = go_ea / cgg = 1e4 rad/s,  w2 = gout / c_load = 2e7 rad/s,  gout = 1/r_div + gds_p,
#   T0 = 1000 (60 dB) here.
# |T(wc)| = 1:  (1 + u / w1^2)(1 + u / w2^2) = T0^2, u = wc^2, a quadratic in u;
#   pm = 180 - atan(wc / w1) - atan(wc / w2)  (in degrees).
# With tau_ea the amplifier's pole adds a third factor 1 / (1 + s tau_ea).
[two_pole]
gm_ea = 120e-6
go_ea = 1e-6
tau_ea = 0.0
gm_p = 10e-3
gds_p = 0.0
cgg = 100e-12
cgd = 0.0
cdg = 0.0
cc = 0.0
cz = 0.0
rz = 1e-3
beta = 0.8333333333333334
r_div = 1e3
c_load = 50e-12
tau_third = 5e-9

# [miller]: a two-stage Miller loop with a zero resistor (Cz = 0, no gate-drain
# capacitance, no amplifier pole). With R1 = 1/go_ea, C1 = cgg, R2 = 1/(1/r_div + gds_p),
# C2 = c_load, the textbook two-stage gain (B. Razavi, Design of Analog CMOS Integrated
# Circuits, the chapter on frequency compensation) times beta:
#   T(s) = beta gm_ea R1 gm_p R2 (1 - s Cc (1/gm_p - Rz)) / D(s)
#   D(s) = 1 + s [(1 + gm_p R2) Cc R1 + R1 C1 + R2 (C2 + Cc) + Rz Cc]
#            + s^2 [R1 R2 (C1 C2 + Cc C1 + Cc C2) + Rz Cc (R1 C1 + R2 C2)]
#            + s^3 R1 R2 Rz C1 C2 Cc
# The pole split (Cc >> C1, gm_p R2 >> 1): the gate's pole falls to
#   p1 = 1 / ((1 + gm_p R2) Cc R1), the rail's rises to p2 = gm_p Cc / (C1 C2 + Cc (C1 + C2)),
# a third pole near p3 = 1 / (Rz (C1 in series with Cc and C2)). Past p1 the loop is
# (wu / s) / (1 + s / p2), wu = T0 p1 = (beta gm_ea / Cc) gm_p R2 / (1 + gm_p R2), so it
# crosses 1 where wc^2 (1 + wc^2 / p2^2) = wu^2 (p2 lies near the crossover here, as in
# the regulator with no load).
# rz_cancel = 1/gm_p puts the zero at infinity; rz_lhp = 3/gm_p moves it into the left
# half-plane, at 1 / (Cc (Rz - 1/gm_p)).
[miller]
gm_ea = 40e-6
go_ea = 50e-9
tau_ea = 0.0
gm_p = 0.6e-3
gds_p = 0.0
cgg = 1e-12
cgd = 0.0
cdg = 0.0
cc = 8e-12
cz = 0.0
beta = 0.8333333333333334
r_div = 50e3
c_load = 100e-12
rz_cancel = 1666.6666666666667
rz_lhp = 5000.0
