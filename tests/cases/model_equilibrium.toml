# A regulator at rest, for the operating-point solve (tests/test_model.py,
# test_equilibrium_of_a_high_gain_loop). Linear blocks, as in model_linear_loop.toml:
#   Ip(vg)       = i_pass_rest - gm_pass (vg - vg_rest)
#   Iea(vg, vd)  = g_ea vd - g_out (vg - vg_rest),      vd = beta vout - Vref
# with the amplifier's own gain g_ea / g_out = 2000, about that of the amplifier with
# the pass gate on its output. This case checks the bracketed solve against its closed
# form; the stall of the earlier joint Newton search at ss_cold came from the measured
# tables and is not reproduced here (that search also solves this case).
# At rest Iea = 0 gives vg - vg_rest = (g_ea / g_out) vd, and the rail's balance
#   i_pass_rest - A (beta vout - Vref) = I_load + vout / Rdiv,   A = gm_pass g_ea / g_out
# gives  vout = (i_pass_rest - I_load + A Vref) / (A beta + 1 / Rdiv).
# i_pass_rest is the pass current at vg_rest, i0 + (Vref / beta) / Rdiv (the helper's).
vref = 1.0
beta = 0.8333333333333334
r_div = 50e3
c_load = 100e-12
gm_pass = 20e-3
g_ea = 40e-6
g_out = 20e-9
vg_rest = 0.7
cgg = 3.6e-12
cc = 8e-12
cz = 8e-12
rz = 3.7e3
tau_ea = 10e-9
alpha_hp = 1.0
tau_hp = 0.5e-6
vhp_rest = 0.7
i0 = 2.5e-3
# the loads solved for (A), and the tolerance on vout (V)
loads = [0.0, 2.5e-3, 5e-3]
abs_tol_v = 1e-9
