"""The model's equations (sescap/model.py) on inputs written here (tests/cases/model_*.toml).

- the load-step ODE with no boost and a known bandwidth, against its closed form;
- the same ODE with a boost of known current, threshold and delay, against a
  hand-worked charge balance;
- the noise integral of a known density, a resistor's thermal density, and the
  closed-loop noise gain;
- the DC error of a known offset and ratio, and the operating point of a high-gain
  loop against its closed form;
- the fits of the boost network's high-pass and of the amplifier's delay, on
  synthetic data with known answers.
- the model's own loop: its slopes read from linear tables, its loop gain against
  Tian's two runs of the same network in ngspice (tests/cases/model_loop.cir), a
  two-pole loop whose margin is known in closed form, and the Miller pole split with
  Rz against the textbook two-stage gain (tests/cases/model_loop.toml).
"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sescap import model

CASES = Path(__file__).parent / "cases"


def _case(name: str) -> dict:
    return tomllib.loads((CASES / name).read_text())


def _linear_regulator(c: dict, boost=None) -> model.Regulator:
    """Tables of linear blocks (and an optional boost) sampled on grids wide enough."""
    i_rest = c["i0"] + (c["vref"] / c["beta"]) / c["r_div"]
    vg = np.linspace(c["vg_rest"] - 0.5, c["vg_rest"] + 0.5, 201)
    vd_out = np.linspace(1.0, 1.4, 5)
    i_d = np.tile(i_rest - c["gm_pass"] * (vg - c["vg_rest"]), (vd_out.size, 1))
    pas = model.PassDevice(vg=vg, vd=vd_out, i_d=i_d, cap_vg=vg, cgg=np.full(vg.size, c["cgg"]),
                           cgd=np.zeros(vg.size), cdg=np.zeros(vg.size))
    vo = np.linspace(c["vg_rest"] - 0.5, c["vg_rest"] + 0.5, 11)
    vd = np.linspace(-0.15, 0.15, 61)
    if boost is None:
        vhp = np.array([c["vhp_rest"] - 0.25, c["vhp_rest"] + 0.25])
    else:
        vhp = np.unique(np.round(np.r_[np.linspace(c["vhp_rest"] - 0.25, c["vhp_rest"] + 0.25, 51),
                                       c["vhp_rest"] - c["v_dead"],
                                       c["vhp_rest"] - c["v_dead"] - c["v_soft"]], 9))
    VO, VD, VH = np.meshgrid(vo, vd, vhp, indexing="ij")
    i_out = c["g_ea"] * VD - c["g_out"] * (VO - c["vg_rest"])
    if boost is not None:
        i_out = i_out - boost(VH)
    amp = model.Amplifier(vo=vo, vd=vd, vhp=vhp, i_out=i_out)
    return model.Regulator(vref=c["vref"], beta=c["beta"], r_div=c["r_div"], c_load=c["c_load"],
                           cc=c["cc"], cz=c["cz"], rz=c["rz"], alpha_hp=c["alpha_hp"],
                           tau_hp=c["tau_hp"], vhp_rest=c["vhp_rest"], tau_ea=c["tau_ea"],
                           pas=pas, amp=amp)


def test_undershoot_linear_loop():
    c = _case("model_linear_loop.toml")
    reg = _linear_regulator(c)
    t, vo, _, _ = model.load_step(reg, i0=c["i0"], i1=c["i1"], t_rise=c["t_rise"],
                                  t_after=c["t_after"], max_step=2e-9)
    omega = (c["gm_pass"] * c["beta"] * c["g_ea"] / c["g_out"] + 1 / c["r_div"]) / c["c_load"]
    di = c["i1"] - c["i0"]
    slope = di / c["t_rise"]
    e_ss = -di / (c["c_load"] * omega)

    def e(tt):
        if tt <= c["t_rise"]:
            return -(slope / (c["c_load"] * omega)) * (tt - (1 - math.exp(-omega * tt)) / omega)
        return e_ss + (e(c["t_rise"]) - e_ss) * math.exp(-omega * (tt - c["t_rise"]))

    for tt in c["times"]:
        got = float(np.interp(tt, t, vo)) - vo[0]
        assert got == pytest.approx(e(tt), abs=c["rel_tol"] * abs(e_ss)), tt
    assert model.undershoot(reg, i0=c["i0"], i1=c["i1"], t_rise=c["t_rise"],
                            t_after=c["t_after"]) == pytest.approx(-e(c["t_rise"] + c["t_after"]),
                                                                   rel=c["rel_tol"])


def test_undershoot_boost():
    c = _case("model_boost.toml")
    lo = c["vhp_rest"] - c["v_dead"] - c["v_soft"]
    hi = c["vhp_rest"] - c["v_dead"]

    def boost(vh):
        return c["i_boost"] * np.clip((hi - vh) / (hi - lo), 0.0, 1.0)

    reg = _linear_regulator(c, boost)
    t, vo, _, _ = model.load_step(reg, i0=c["i0"], i1=c["i1"], t_rise=c["t_rise"],
                                  t_after=c["t_after"], max_step=0.5e-9)

    cl, tau = c["c_load"], c["tau_ea"]
    a = (c["i1"] - c["i0"]) / c["t_rise"] / (2 * cl)
    v_th = c["v_dead"] + c["v_soft"] / 2
    i_x = c["gm_pass"] * c["i_boost"] / c["g_out"]

    def seen(tt):
        """The dip a t^2 as the amplifier's output stage sees it, through tau_ea."""
        return a * (tt ** 2 - 2 * tau * tt + 2 * tau ** 2 * (1 - math.exp(-tt / tau)))

    t_c = brentq(lambda tt: seen(tt) - v_th, 1e-12, c["t_rise"])
    # the boost's current exceeds the load's rise over the whole edge, so the dip turns
    # back as soon as the boost fires
    assert i_x > 2 * cl * a * c["t_rise"]
    want = a * t_c ** 2
    dip = vo[0] - vo
    t_min = t[np.argmax(dip > v_th)]
    back = t[(t > t_min) & (dip < v_th)]
    t_end = back[0] if back.size else t[-1]
    got = float(np.max(dip[t <= t_end]))
    assert got == pytest.approx(want, rel=c["rel_tol"])
    # the boost's delay matters here: with no delay the dip would stop near v_th
    assert want > 1.5 * v_th


def test_noise_integral_of_known_density():
    c = _case("model_noise_dc.toml")["noise"]
    f = np.geomspace(10, 1e6, 201)
    s = c["white"] + c["flicker_at_1hz"] / f
    want = math.sqrt(c["white"] * (c["f_hi"] - c["f_lo"]) + c["flicker_at_1hz"] * math.log(c["f_hi"] / c["f_lo"]))
    assert model.integrate_noise(f, s, c["f_lo"], c["f_hi"]) == pytest.approx(want, rel=1e-3)
    assert model.thermal_density(c["r_ohm"], c["temp_c"]) == pytest.approx(c["thermal_v2_hz"], rel=1e-3)


def test_noise_integral_refuses_a_short_or_bad_density():
    f = np.geomspace(1e3, 1e6, 31)
    with pytest.raises(model.ModelError):
        model.integrate_noise(f, np.full(f.size, 1e-15))           # starts above 100 Hz
    f = np.geomspace(10, 1e6, 51)
    s = np.full(f.size, 1e-15)
    s[10] = np.nan
    with pytest.raises(model.ModelError):
        model.integrate_noise(f, s)


def test_noise_gain_inside_and_past_the_loop_bandwidth():
    beta = 5 / 6
    f = np.geomspace(10, 1e8, 200)
    t_loop = 1e4 / (1 + 1j * f / 100)          # crossover near 1 MHz
    h2 = model.noise_to_output(f, t_loop, beta)
    assert h2[0] == pytest.approx(1 / beta ** 2, rel=1e-3)
    assert h2[-1] < 1e-3 * h2[0]


def test_dc_error_of_known_offset_and_ratio():
    c = _case("model_noise_dc.toml")["dc"]
    assert model.dc_vout(c["vref"], c["vos"], c["beta"]) == pytest.approx(c["vout"], abs=1e-9)
    assert model.dc_spread(c["vref"], c["beta"], c["sigma_vos"], c["sigma_beta"]) == \
        pytest.approx(c["sigma_vout"], rel=1e-3)


def test_highpass_fit_recovers_alpha_and_tau():
    f = np.geomspace(1e3, 1e9, 301)
    s = 2j * np.pi * f * 550e-9
    h = 0.94 * s / (1 + s) / (1 + 2j * np.pi * f / 5e9)   # a far pole past the fitted band
    alpha, tau = model.fit_highpass(f, h)
    assert alpha == pytest.approx(0.94, rel=5e-3)
    assert tau == pytest.approx(550e-9, rel=5e-3)


def test_delay_fit_recovers_a_known_lag():
    t = np.linspace(0, 2e-6, 4001)
    u = np.where(t > 1e-6, -9e-6 * np.minimum((t - 1e-6) / 50e-9, 1.0), 0.0)
    def static(v):
        return 3e-4 * v + 2e-3 * v ** 2          # a known, bent static characteristic

    y = static(model.first_order_lag(t, u, 12e-9))
    assert model.fit_amplifier_delay(t, y, u, static, 0.9e-6, 1.5e-6) == pytest.approx(12e-9, rel=1e-2)


def test_equilibrium_of_a_high_gain_loop():
    c = _case("model_equilibrium.toml")
    reg = _linear_regulator(c)
    i_rest = c["i0"] + (c["vref"] / c["beta"]) / c["r_div"]
    gain = c["gm_pass"] * c["g_ea"] / c["g_out"]
    for i_load in c["loads"]:
        vo, vg = model.equilibrium(reg, i_load)
        want = (i_rest - i_load + gain * c["vref"]) / (gain * c["beta"] + 1 / c["r_div"])
        assert vo == pytest.approx(want, abs=c["abs_tol_v"]), i_load
        vd = c["beta"] * vo - c["vref"]
        assert vg == pytest.approx(c["vg_rest"] + c["g_ea"] / c["g_out"] * vd, abs=1e-6), i_load


# --------------------------------------------------------------------------- the model's loop

def _loop(c: dict, **over) -> model.LoopParams:
    keys = ("gm_ea", "go_ea", "tau_ea", "gm_p", "gds_p", "cgg", "cgd", "cdg", "cc", "cz", "rz",
            "beta", "r_div", "c_load")
    v = {k: c[k] for k in keys if k in c}
    v.setdefault("cdg", c.get("cgd", 0.0))
    v.update(over)
    return model.LoopParams(**v)


def test_loop_params_read_the_tables_slopes():
    c = _case("model_linear_loop.toml")
    reg = _linear_regulator(c)
    for i_load in (c["i0"], c["i1"]):
        p = model.loop_params(reg, i_load)
        assert p.gm_ea == pytest.approx(c["g_ea"], rel=1e-6)
        assert p.go_ea == pytest.approx(c["g_out"], rel=1e-6)
        assert p.gm_p == pytest.approx(c["gm_pass"], rel=1e-6)
        assert p.gds_p == pytest.approx(0.0, abs=1e-12)
        assert (p.cgg, p.cgd, p.cdg) == pytest.approx((c["cgg"], 0.0, 0.0))
        assert (p.vout, p.vg) == pytest.approx(model.equilibrium(reg, i_load))
        # at DC the loop gain is T0 = gm_ea beta gm_p / (go_ea (gds_p + 1/Rdiv))
        t0 = c["g_ea"] * c["beta"] * c["gm_pass"] * c["r_div"] / c["g_out"]
        assert model.loop_gain(p, np.array([1e-9]))[0] == pytest.approx(t0, rel=1e-6)


def test_loop_gain_equals_tians_two_runs_of_the_same_network(tmp_path):
    """The nodal solve against ngspice: the same network (tests/cases/model_loop.cir),
    probed at the gate as the loop bench probes the regulator."""
    from conftest import run_deck
    from sescap.measure import tian_loop_gain
    from sescap.raw import read_raw
    c = _case("model_loop.toml")["probe"]
    params = {k: v for k, v in c.items() if k != "rtol"}
    folder = run_deck("model_loop.cir", tmp_path / "loop", **params)
    rv = read_raw(folder / "tian_v.raw", ["vx", "vy", "ix"], scale="frequency")
    ri = read_raw(folder / "tian_i.raw", ["vx", "vy", "ix"], scale="frequency")
    f = np.asarray(rv["frequency"])
    want = tian_loop_gain(rv["vy"], rv["ix"], ri["vy"], ri["ix"])
    got = model.loop_gain(_loop(c), f)
    np.testing.assert_allclose(got, want, rtol=c["rtol"])
    # the network is the regulator's at no load: a loop with a crossover and a margin
    m = model.loop_margins(_loop(c))
    assert 100e3 < m["fc_hz"] < 10e6 and 30 < m["pm_deg"] < 90


def _two_pole_figures(c: dict) -> tuple[float, float]:
    """(fc in Hz, pm in deg) of T0 / ((1 + s/w1)(1 + s/w2)), from the quadratic in wc^2."""
    gout = 1 / c["r_div"] + c["gds_p"]
    t0 = c["gm_ea"] * c["beta"] * c["gm_p"] / (c["go_ea"] * gout)
    w1, w2 = c["go_ea"] / c["cgg"], gout / c["c_load"]
    a, b, cc = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - t0 ** 2
    wc = math.sqrt((-b + math.sqrt(b * b - 4 * a * cc)) / (2 * a))
    pm = 180 - math.degrees(math.atan(wc / w1) + math.atan(wc / w2))
    return wc / (2 * math.pi), pm


def test_two_pole_loop_margin_in_closed_form():
    c = _case("model_loop.toml")["two_pole"]
    p = _loop(c)
    gout = 1 / c["r_div"] + c["gds_p"]
    t0 = c["gm_ea"] * c["beta"] * c["gm_p"] / (c["go_ea"] * gout)
    w1, w2 = c["go_ea"] / c["cgg"], gout / c["c_load"]
    f = np.geomspace(10, 1e9, 200)
    s = 2j * np.pi * f
    np.testing.assert_allclose(model.loop_gain(p, f), t0 / ((1 + s / w1) * (1 + s / w2)), rtol=1e-6)
    fc, pm = _two_pole_figures(c)
    m = model.loop_margins(p)
    # 40 points a decade, interpolated in log f: fc within 0.1 %, pm within 0.05 deg
    assert m["fc_hz"] == pytest.approx(fc, rel=1e-3)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert 60 < pm < 70 and "gm_db" not in m
    # the amplifier's pole: one more factor, and the phase at fc falls by atan(wc tau)
    tau = c["tau_third"]
    p3 = _loop(c, tau_ea=tau)
    np.testing.assert_allclose(model.loop_gain(p3, f),
                               t0 / ((1 + s / w1) * (1 + s / w2) * (1 + s * tau)), rtol=1e-6)


def test_miller_pole_split_with_rz():
    c = _case("model_loop.toml")["miller"]
    r1, c1 = 1 / c["go_ea"], c["cgg"]
    r2, c2 = 1 / (1 / c["r_div"] + c["gds_p"]), c["c_load"]
    gm1, gm2, cc, beta = c["gm_ea"], c["gm_p"], c["cc"], c["beta"]
    f = np.geomspace(10, 1e9, 321)
    s = 2j * np.pi * f
    for rz in (c["rz_cancel"], c["rz_lhp"]):
        p = _loop(c, rz=rz)
        b1 = (1 + gm2 * r2) * cc * r1 + r1 * c1 + r2 * (c2 + cc) + rz * cc
        b2 = r1 * r2 * (c1 * c2 + cc * c1 + cc * c2) + rz * cc * (r1 * c1 + r2 * c2)
        b3 = r1 * r2 * rz * c1 * c2 * cc
        t0 = beta * gm1 * r1 * gm2 * r2
        want = t0 * (1 - s * cc * (1 / gm2 - rz)) / (1 + s * b1 + s ** 2 * b2 + s ** 3 * b3)
        np.testing.assert_allclose(model.loop_gain(p, f), want, rtol=1e-6)
        # the pole split: the three poles of D against their hand estimates, which take the
        # poles as far apart (p3 is only 40 times p2 with rz_lhp: p2 within 10 %)
        poles = np.sort(np.abs(np.roots([b3, b2, b1, 1.0])))
        assert poles[0] == pytest.approx(1 / ((1 + gm2 * r2) * cc * r1), rel=0.01)
        assert poles[1] == pytest.approx(gm2 * cc / (c1 * c2 + cc * (c1 + c2)), rel=0.1)
        assert poles[2] == pytest.approx((1 / c1 + 1 / cc + 1 / c2) / rz, rel=0.05)
        # the margin: above p1, T ~ (wu / s) / (1 + s / p2), wu = T0 p1 (beta gm1 / Cc less
        # the Miller gain's 1 / (1 + gm2 R2)), which crosses 1 at
        # wc^2 (1 + wc^2 / p2^2) = wu^2; pm from the poles and the zero
        m = model.loop_margins(p)
        wu, p2 = beta * gm1 / cc * gm2 * r2 / (1 + gm2 * r2), poles[1]
        wc = math.sqrt(p2 ** 2 * (-1 + math.sqrt(1 + 4 * wu ** 2 / p2 ** 2)) / 2)
        assert m["fc_hz"] == pytest.approx(wc / (2 * np.pi), rel=0.01)
        wc = 2 * np.pi * m["fc_hz"]
        zero = 1 / (cc * (rz - 1 / gm2)) if abs(rz * gm2 - 1) > 1e-9 else np.inf
        pm = 180 - sum(math.degrees(math.atan(wc / q)) for q in poles) + math.degrees(math.atan(wc / zero))
        assert m["pm_deg"] == pytest.approx(pm, abs=0.05)
    # with Rz = 1/gm_p the right half-plane zero is gone: more margin than with Rz = 0,
    # whose zero at gm_p / Cc takes phase
    assert model.loop_margins(_loop(c, rz=c["rz_cancel"]))["pm_deg"] > \
        model.loop_margins(_loop(c, rz=1e-3))["pm_deg"] + 0.5


# ---------------------------------------------------------------- the model bench's log check

def test_singular_matrix_inside_completed_stepping_is_not_kept():
    """A singular-matrix warning on a homotopy step that then completes is not an error."""
    from sescap.model_bench import singular_outside_stepping
    log = ("Note: Starting source stepping\nWarning: singular matrix:  check node a\n"
           "Note: Source stepping completed\n")
    assert singular_outside_stepping(log) == []


def test_singular_matrix_in_failed_gmin_then_completed_source_stepping_is_not_kept():
    """gmin stepping fails after the warning, source stepping then completes: solved."""
    from sescap.model_bench import singular_outside_stepping
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
           "Note: Source stepping completed\nNo. of Data Rows : 1\n")
    assert singular_outside_stepping(log) == []


@pytest.mark.parametrize("log", [
    "Note: Starting true gmin stepping\nWarning: singular matrix:  check node a\n"
    "Warning: True gmin stepping failed\nWarning: source stepping failed\n"
    "Error: The operating point could not be simulated successfully.\n",   # every step failed
    "Warning: singular matrix:  check node a\nNo. of Data Rows : 1\n",   # no stepping at all
    "Note: Source stepping completed\nWarning: singular matrix:  check node a\n",  # after the step
])
def test_singular_matrix_kept(log):
    from sescap.model_bench import singular_outside_stepping
    assert singular_outside_stepping(log) == ["singular matrix:  check node a"]
