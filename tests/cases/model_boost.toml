# A regulator whose slow main loop plays no part during the edge, and a boost of known
# current, threshold and delay, for the load-step model's test (tests/test_model.py,
# test_undershoot_boost). Blocks:
#   Ip(vg)            = i_pass_rest - gm_pass (vg - vg_rest)
#   Iea(vg, vd, vhp)  = g_ea vd - g_out (vg - vg_rest) - i_boost * ramp(vhp)
#   ramp(vhp)         = 1 below vhp_rest - v_dead - v_soft, 0 above vhp_rest - v_dead, linear between
# The boost network passes the whole dip (alpha = 1, tau_hp = 1 s), the gate follows the
# amplifier's current at once (cgg / g_out = 0.1 ns), and the amplifier's inputs reach its
# output stage through tau_ea. With the main loop's omega = gm_pass beta g_ea / (g_out CL)
# = 8.3e4 rad/s (12 us), the hand-worked charge balance on CL (t from the edge's start,
# S = (i1 - i0) / t_rise, a = S / (2 CL)):
#   before the boost fires the dip is a t^2; the output stage sees it through tau_ea as
#     y(t) = a (t^2 - 2 tau_ea t + 2 tau_ea^2 (1 - exp(-t / tau_ea)))
#   the boost fires when y reaches v_th = v_dead + v_soft / 2, at t_c (about 111 ns here);
#   its extra rail current I_x = gm_pass i_boost / g_out = 0.6 mA exceeds the load's rise
#   over the whole edge (0.5 mA), so the dip turns back at once: undershoot = a t_c^2
#   (about 62 mV, against v_th = 10 mV with no delay).
# Once the dip has come back up to v_th the boost turns off and on again (a relay with a
# delay), which this hand working does not cover: the model's undershoot is read up to
# that time.
vref = 1.0
beta = 0.8333333333333334
r_div = 1e12
c_load = 100e-12
gm_pass = 10e-3
g_ea = 1e-7
g_out = 100e-6
vg_rest = 1.0
cgg = 10e-15
cc = 1e-15
cz = 1e-15
rz = 1e3
tau_ea = 200e-9
alpha_hp = 1.0
tau_hp = 1.0
vhp_rest = 0.7
i_boost = 6e-6
v_dead = 10e-3
v_soft = 0.1e-3
i0 = 1.0e-3
i1 = 1.5e-3
t_rise = 500e-9
t_after = 0.5e-6
rel_tol = 0.02
