"""Loop gain by Tian's method at the Sescap probe: derivation, known answers, refusals.

The known-answer loops are ngspice runs of tests/cases/tian_loop.cir, an
ideal loop of G, E, R and C elements around the same probe as the top, with
both sides of the probe loaded. Their loop gain is known in closed form
(see the deck); the crossover, phase margin and gain margin are computed from
it here by bisection.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import assert_refused, measure, run_deck, write_raw
from sescap.measure import FigureError, loop_figures, operating_point_check, tian_loop_gain, trim_code_vout
from sescap.raw import read_raw

DEFAULTS = dict(gm1=1e-4, r1=2e6, ry=2e6, cy=10e-12, gm2=1.2e-3, r2=1e3, c2=100e-12, beta=5 / 6,
                r3=1e3, c3=0.0)
IB_DESIGN = "5e-6"


def analytic_t(f, p):
    """Loop gain of tests/cases/tian_loop.cir with parameters p."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    rp = 1 / (1 / p["r1"] + 1 / p["ry"])
    a0 = p["gm1"] * p["gm2"] * p["beta"] * p["r2"] * rp
    return a0 / ((1 + s * rp * p["cy"]) * (1 + s * p["r2"] * p["c2"]) * (1 + s * p["r3"] * p["c3"]))


def _bisect(fun, lo, hi):
    """Root of fun in log f between lo and hi (fun(lo) > 0 > fun(hi))."""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if fun(mid) > 0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def analytic_figures(p):
    t = lambda f: complex(analytic_t([f], p)[0])
    fc = _bisect(lambda f: abs(t(f)) - 1, 1.0, 1e9)
    rp = 1 / (1 / p["r1"] + 1 / p["ry"])
    poles = [1 / (2 * math.pi * rp * p["cy"]), 1 / (2 * math.pi * p["r2"] * p["c2"])]
    if p["c3"] > 0:
        poles.append(1 / (2 * math.pi * p["r3"] * p["c3"]))
    phase = lambda f: -sum(math.degrees(math.atan(f / q)) for q in poles)
    out = {"fc_hz": fc, "pm_deg": 180 + phase(fc), "dc_gain_db": 20 * math.log10(abs(t(1.0)))}
    if len(poles) == 3:
        f180 = _bisect(lambda f: phase(f) + 180, fc, 1e9)
        out["gm_db"] = -20 * math.log10(abs(t(f180)))
    return out


def _loop_folder(tmp_path, name="loop", vop=1.2, ibop=5e-6, **params):
    folder = tmp_path / name
    run_deck("tian_loop.cir", folder, **params)
    run_deck("op_point.cir", folder, vop=vop, ibop=ibop)
    return folder


# ---------------------------------------------------------------- derivation


def _probe_runs(y):
    """Solve the probe's two runs directly for a two-port Y (currents into the circuit).

    Unknowns vx, vy, ix. Run 1: vx - vy = 1, -ix = y11 vx + y12 vy,
    ix = y21 vx + y22 vy. Run 2: vx - vy = 0, -ix = y11 vx + y12 vy,
    ix + 1 = y21 vx + y22 vy.
    """
    (y11, y12), (y21, y22) = y
    a = np.array([[1, -1, 0], [y11, y12, 1], [y21, y22, -1]], dtype=complex)
    run1 = np.linalg.solve(a, np.array([1, 0, 0], dtype=complex))
    run2 = np.linalg.solve(a, np.array([0, 0, 1], dtype=complex))
    return run1, run2


def test_tian_formula_on_two_ports():
    """T = (y12 + y21)/(y11 + y22) for any two-port; the return ratio when y21 = 0."""
    rng = np.random.default_rng(7)
    for _ in range(200):
        y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        (vx1, vy1, ix1), (vx2, vy2, ix2) = _probe_runs(y)
        t = tian_loop_gain(vy1, ix1, vy2, ix2)
        assert t == pytest.approx((y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1]), rel=1e-9)
    # unilateral: driver conductance g, gate load l, forward transconductance -a
    g, l, a = 0.5e-6, 0.5e-6, 1e-4
    (vx1, vy1, ix1), (vx2, vy2, ix2) = _probe_runs(np.array([[g, a], [0, l]]))
    assert tian_loop_gain(vy1, ix1, vy2, ix2) == pytest.approx(a / (g + l), rel=1e-12)


def test_two_pole_loop_matches_analytic_loop_gain(tmp_path):
    """Known answer: a second-order loop, T(f), fc and phase margin (R5 loop bench)."""
    folder = _loop_folder(tmp_path)
    rv = read_raw(folder / "tian_v.raw", ["vx", "vy", "ix"], scale="frequency")
    ri = read_raw(folder / "tian_i.raw", ["vx", "vy", "ix"], scale="frequency")
    f = rv["frequency"]
    t = tian_loop_gain(rv["vy"], rv["ix"], ri["vy"], ri["ix"])
    expected = analytic_t(f, DEFAULTS)
    np.testing.assert_allclose(t, expected, rtol=1e-6)
    # both sides of the probe are loaded: the voltage run alone (-vx/vy) reads 2x the loop gain
    assert abs(-rv["vx"][0] / rv["vy"][0]) / abs(expected[0]) > 1.9

    result = measure("loop", folder, "--ib-design", IB_DESIGN)
    assert result.rc == 0, result
    want = analytic_figures(DEFAULTS)
    got = result.figures
    assert set(got) == {"pm_deg", "fc_hz", "dc_gain_db"}  # a two-pole loop has no -180 deg crossing
    # tolerance: 50 points a decade, log-f interpolation: fc within 0.1%, pm within 0.05 deg
    assert got["fc_hz"] == pytest.approx(want["fc_hz"], rel=1e-3)
    assert got["pm_deg"] == pytest.approx(want["pm_deg"], abs=0.05)
    assert got["dc_gain_db"] == pytest.approx(want["dc_gain_db"], abs=1e-3)
    assert 50 < got["pm_deg"] < 55 and 1.2e6 < got["fc_hz"] < 1.3e6


def test_three_pole_loop_gives_gain_margin(tmp_path):
    params = dict(DEFAULTS, c3=53e-12)  # third pole at 3.0 MHz
    folder = _loop_folder(tmp_path, c3=params["c3"])
    result = measure("loop", folder, "--ib-design", IB_DESIGN)
    assert result.rc == 0, result
    want = analytic_figures(params)
    got = result.figures
    assert got["fc_hz"] == pytest.approx(want["fc_hz"], rel=1e-3)
    assert got["pm_deg"] == pytest.approx(want["pm_deg"], abs=0.05)
    # gain margin: -180 deg crossing interpolated in log f, within 0.05 dB
    assert got["gm_db"] == pytest.approx(want["gm_db"], abs=0.05)
    assert 5 < got["gm_db"] < 20


def test_loop_starting_below_unity_fails(tmp_path):
    folder = _loop_folder(tmp_path, gm1=0.5e-6)  # A0 = 0.5
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN), "tian_v.raw", "no crossover")


def test_loop_not_crossing_within_sweep_fails(tmp_path):
    folder = _loop_folder(tmp_path, fstop=1e5)  # crossover at 1.25 MHz is outside
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN), "tian_v.raw", "no crossover")


def test_positive_feedback_loop_fails(tmp_path):
    folder = _loop_folder(tmp_path, gm2=-1.2e-3)
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN), "tian_v.raw",
                   "not a negative-feedback loop")


def test_dead_operating_point_fails(tmp_path):
    """R5: a circuit in its zero-current state gives no loop figure, whatever its AC files say."""
    folder = _loop_folder(tmp_path, vop=0, ibop=0)
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN), "op.raw", "wrong operating point")


def test_swapped_runs_fail(tmp_path):
    folder = _loop_folder(tmp_path)
    result = measure("loop", folder, "--ib-design", IB_DESIGN, "--tian-v", "tian_i.raw", "--tian-i", "tian_v.raw")
    assert_refused(result, "tian_i.raw", "voltage run")


def test_missing_current_run_fails(tmp_path):
    folder = _loop_folder(tmp_path)
    (folder / "tian_i.raw").unlink()
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN), "tian_i.raw", "no such file")


@pytest.mark.parametrize("vout, ib, ok", [
    (1.2, 5e-6, True), (1.229, 2.6e-6, True), (1.171, 7.4e-6, True),
    (1.231, 5e-6, False), (1.169, 5e-6, False), (1.2, 2.4e-6, False), (1.2, 7.6e-6, False),
    (0.0, 0.0, False), (1.2, -5e-6, False),
])
def test_operating_point_check(vout, ib, ok):
    if ok:
        operating_point_check(vout, ib, 5e-6)
    else:
        with pytest.raises(FigureError, match="wrong operating point"):
            operating_point_check(vout, ib, 5e-6)


def test_loop_figures_textbook_phase_margin():
    """A0/((1 + s/p1)(1 + s/p2)) on a dense grid: pm = 180 - atan(fc/p1) - atan(fc/p2)."""
    f = np.logspace(0, 9, 2001)
    p1, p2, a0 = 1e3, 1e6, 1e4
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    got = loop_figures(f, t)
    fc = _bisect(lambda x: abs(a0 / ((1 + 1j * x / p1) * (1 + 1j * x / p2))) - 1, 1, 1e9)
    pm = 180 - math.degrees(math.atan(fc / p1)) - math.degrees(math.atan(fc / p2))
    assert got["fc_hz"] == pytest.approx(fc, rel=1e-3)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.02)
    assert "gm_db" not in got
    with pytest.raises(FigureError, match="no crossover"):
        loop_figures(f, t / 1e5)


# ---------------------------------------------------------------- the trim: code and fb pole


def test_operating_point_check_is_centred_on_the_trim_code(tmp_path):
    """At code -32 the output is 1.1613 V by design: read there, not against 1.2 V."""
    low = trim_code_vout(-32)
    folder = _loop_folder(tmp_path, vop=low + 0.001)
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN), "op.raw", "wrong operating point")
    result = measure("loop", folder, "--ib-design", IB_DESIGN, "--trim-code", "-32.0")
    assert result.rc == 0, result
    assert set(result.figures) == {"pm_deg", "fc_hz", "dc_gain_db"}
    # and a 1.2 V output is 38.7 mV off the code -32 output: refused there
    folder = _loop_folder(tmp_path, name="at_reset", vop=1.2)
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN, "--trim-code", "-32"), "op.raw",
                   "wrong operating point")


@pytest.mark.parametrize("code", ["32", "-33", "0.5", "x"])
def test_trim_code_outside_the_codes_is_refused(tmp_path, code):
    folder = _loop_folder(tmp_path)
    result = measure("loop", folder, "--ib-design", IB_DESIGN, "--trim-code", code)
    assert result.rc == 1 and result.stdout == "", result
    assert result.stderr.startswith("error: options:"), result


def _write_fb(folder, fp, name="fb.raw", beta=5 / 6):
    f = np.logspace(1, 9, 8 * 40 + 1)
    vo = 1e-3 / (1 + 1j * f / 1e5)          # the output's own response does not enter the ratio
    vfb = vo * beta / (1 + 1j * f / fp)
    write_raw(folder / name, {"frequency": f, "v(vfb)": vfb, "v(vo)": vo}, plotname="AC Analysis")
    return folder


def test_fb_pole_ratio_known_answer(tmp_path):
    """A one-pole fb transfer at 40 MHz over the two-pole loop's crossover (about 1.25 MHz)."""
    folder = _write_fb(_loop_folder(tmp_path), 40e6)
    result = measure("loop", folder, "--ib-design", IB_DESIGN, "--fb", "fb.raw")
    assert result.rc == 0, result
    got = result.figures
    want = analytic_figures(DEFAULTS)
    assert got["pm_deg"] == pytest.approx(want["pm_deg"], abs=0.05)
    # 40 points a decade, log-f interpolation of the dB value: within 0.5 %
    assert got["fb_pole_hz"] == pytest.approx(40e6, rel=5e-3)
    assert got["fb_pole_ratio"] == pytest.approx(40e6 / want["fc_hz"], rel=6e-3)


def test_fb_pole_missing_file_fails(tmp_path):
    folder = _loop_folder(tmp_path)
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN, "--fb", "fb.raw"), "fb.raw", "no such file")


def test_fb_pole_truncated_file_fails(tmp_path):
    folder = _write_fb(_loop_folder(tmp_path), 40e6)
    data = (folder / "fb.raw").read_bytes()
    (folder / "fb.raw").write_bytes(data[:len(data) - 100])
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN, "--fb", "fb.raw"), "fb.raw")


def test_fb_pole_file_without_vfb_fails(tmp_path):
    folder = _loop_folder(tmp_path)
    f = np.logspace(1, 9, 81)
    write_raw(folder / "fb.raw", {"frequency": f, "v(vo)": np.full(f.size, 1e-3 + 0j)}, plotname="AC Analysis")
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN, "--fb", "fb.raw"), "fb.raw", "vfb")


def test_fb_pole_without_excitation_fails(tmp_path):
    folder = _loop_folder(tmp_path)
    f = np.logspace(1, 9, 81)
    write_raw(folder / "fb.raw", {"frequency": f, "v(vfb)": np.zeros(f.size, dtype=complex),
                                  "v(vo)": np.full(f.size, 1e-3 + 0j)}, plotname="AC Analysis")
    assert_refused(measure("loop", folder, "--ib-design", IB_DESIGN, "--fb", "fb.raw"), "fb.raw",
                   "not a divider's ratio")


def test_fb_pole_beyond_the_sweep_is_a_lower_bound_with_a_note(tmp_path):
    """A zero at 1.3 times the pole holds |v(fb)/v(vout)| within 3 dB: the sweep's end, noted on stderr."""
    folder = _loop_folder(tmp_path)
    f = np.logspace(1, 9, 8 * 40 + 1)
    vo = np.full(f.size, 1e-3 + 0j)
    vfb = vo * (5 / 6) * (1 + 1j * f / 97.5e6) / (1 + 1j * f / 75e6)
    write_raw(folder / "fb.raw", {"frequency": f, "v(vfb)": vfb, "v(vo)": vo}, plotname="AC Analysis")
    result = measure("loop", folder, "--ib-design", IB_DESIGN, "--fb", "fb.raw")
    assert result.rc == 0, result
    assert result.figures["fb_pole_hz"] == pytest.approx(1e9, rel=1e-9)
    assert result.figures["fb_pole_ratio"] == pytest.approx(1e9 / analytic_figures(DEFAULTS)["fc_hz"], rel=2e-3)
    assert "lower bound" in result.stderr and "fb.raw" in result.stderr
