# A regulator with no boost and a known bandwidth, for the load-step model's test
# (tests/test_model.py, test_undershoot_linear_loop). Linear blocks:
#   Ip(vg)          = i_pass_rest - gm_pass (vg - vg_rest)          (no dependence on vout)
#   Iea(vg, vd)     = g_ea vd - g_out (vg - vg_rest)                  (no dependence on vhp)
# The gate's own capacitance and the Miller network are small (their poles lie three
# decades above the loop's), so the gate follows vd at once and the rail sees one pole:
#   CL de/dt = -(gm_pass beta g_ea / g_out + 1 / Rdiv) e - (I_load(t) - i0)
#   omega   = (gm_pass beta g_ea / g_out + 1 / Rdiv) / CL      = 1e7 rad/s here
# For a ramp of slope S = (i1 - i0) / t_rise from t = 0:
#   e(t) = -(S / (CL omega)) (t - (1 - exp(-omega t)) / omega),     t <= t_rise
#   e(t) = e_ss + (e(t_rise) - e_ss) exp(-omega (t - t_rise)),       e_ss = -(i1 - i0) / (CL omega)
vref = 1.0
beta = 0.8333333333333334
r_div = 1e9
c_load = 100e-12
gm_pass = 1.2e-3
g_ea = 100e-6
g_out = 100e-6
vg_rest = 1.0
cgg = 10e-15
cc = 1e-15
cz = 1e-15
rz = 1e3
tau_ea = 100e-12
alpha_hp = 1.0
tau_hp = 1.0
vhp_rest = 0.7
i0 = 1.0e-3
i1 = 1.05e-3
t_rise = 500e-9
t_after = 1e-6
# checked at these times after the edge's start (s), within rel_tol of |e_ss|
times = [100e-9, 300e-9, 500e-9, 700e-9, 1.0e-6]
rel_tol = 0.01
