"""release_edges figures (the release path's bench) from waveforms with known answers.

The waveforms are built here from numpy and written as ngspice raw files with
`write_raw`: the output settled at a trim code's level before the release, a
peak, turning points of known values and a settled end. Each case states the
figures it must give, or that it must give none.
"""

from __future__ import annotations

import numpy as np
import pytest

from conftest import assert_refused, measure, write_raw
from sescap.measure import FigureError, release_figures, trim_code_vout

DT = 2e-9
T_REL = 4e-6
EDGE = 500e-9
T_END = T_REL + EDGE + 8e-6


def _grid(t_end=T_END, dt=DT):
    return np.arange(int(round(t_end / dt)) + 1) * dt


def _smooth(t, t0, t1):
    x = np.clip((t - t0) / (t1 - t0), 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def _knots(t, knots):
    """Through (time, value) knots, raised-cosine between them (zero slope at each), flat outside."""
    v = np.full_like(t, knots[0][1])
    for (t0, v0), (t1, v1) in zip(knots[:-1], knots[1:]):
        inside = (t >= t0) & (t <= t1)
        v[inside] = v0 + (v1 - v0) * _smooth(t[inside], t0, t1)
    v[t > knots[-1][0]] = knots[-1][1]
    return v


def _release(level, points):
    """The output at `level` until T_REL, then (ns after T_REL, mV above level) knots."""
    t = _grid()
    knots = [(T_REL, level)] + [(T_REL + ns * 1e-9, level + mv * 1e-3) for ns, mv in points]
    return t, _knots(t, [(0.0, level)] + knots)


# A release: peak 80 mV up at +400 ns, first recovery to -10 mV (90 mV, not counted), then
# swings of 25 and 20 mV, a monotonic settle of 5 mV to the level: ring 25 mV.
RING_FIRST = [(400, 80), (900, -10), (1400, 15), (1900, -5), (3000, 0)]
# The same with the larger swing last: 15 mV, then 25 mV, then the settle.
RING_LAST = [(400, 80), (900, -10), (1400, 5), (1900, -20), (3000, 0)]


def _run(folder, t, v, code=0, edge=EDGE, t_rel=T_REL):
    write_raw(folder / "tran.raw", {"time": t, "v(vout)": v})
    return measure("release_edges", folder, "--t-release", str(t_rel), "--edge", str(edge),
                   "--code", str(code))


@pytest.mark.parametrize("points", [RING_FIRST, RING_LAST])
def test_release_known_answer(tmp_path, points):
    """Peak, rise and ring from knots; the largest swing after the first recovery in either order."""
    t, v = _release(1.200, points)
    result = _run(tmp_path, t, v)
    assert result.rc == 0, result
    got = result.figures
    assert got["peak_v"] == pytest.approx(1.280, abs=1e-6)
    assert got["rise_mv"] == pytest.approx(80, abs=1e-3)
    assert got["ring_mv"] == pytest.approx(25, abs=1e-3)
    assert got["final_v"] == pytest.approx(1.200, abs=1e-6)


@pytest.mark.parametrize("first, second", [(95, 60), (60, 95)])
def test_release_peak_is_the_highest_either_order(tmp_path, first, second):
    """Two rises after the release, unequal in both orders: peak_v is the higher one."""
    t, v = _release(1.200, [(300, first), (800, 10), (1300, second), (2500, 0)])
    got = _run(tmp_path, t, v).figures
    assert got["peak_v"] == pytest.approx(1.200 + max(first, second) * 1e-3, abs=1e-6)
    assert got["rise_mv"] == pytest.approx(max(first, second), abs=1e-3)


def test_release_monotonic_settle_has_no_ring(tmp_path):
    """A peak and a smooth return to the level: no turning point after the first, ring 0."""
    t, v = _release(1.200, [(400, 70), (3000, 0)])
    got = _run(tmp_path, t, v).figures
    assert got["ring_mv"] == 0
    assert got["peak_v"] == pytest.approx(1.270, abs=1e-6)


def test_release_at_code_31_is_judged_at_its_level(tmp_path):
    """At code +31 the output settles about 40 mV above 1.200 V: regulating at that code, not at 0."""
    level = trim_code_vout(31)
    assert 1.236 < level < 1.245
    t, v = _release(level, RING_FIRST)
    got = _run(tmp_path, t, v, code=31).figures
    assert got["peak_v"] == pytest.approx(level + 0.080, abs=1e-6)
    assert_refused(_run(tmp_path, t, v, code=0), "tran.raw", "not regulating", "code 0")


def test_release_at_code_minus_32(tmp_path):
    level = trim_code_vout(-32)
    assert 1.155 < level < 1.164
    t, v = _release(level, RING_LAST)
    got = _run(tmp_path, t, v, code=-32).figures
    assert got["ring_mv"] == pytest.approx(25, abs=1e-3)


@pytest.mark.parametrize("where, words", [
    ((T_REL - 2e-6, T_REL), "before the release"),
    ((T_END - 2e-6, T_END), "end of the run"),
])
def test_release_not_quiet_fails(tmp_path, where, words):
    """1.2 mV p-p before the release or at the run's end gives no figure (a limit cycle must not pass)."""
    t, v = _release(1.200, RING_FIRST)
    inside = (t >= where[0]) & (t <= where[1])
    v = v + np.where(inside, 0.6e-3 * np.sin(2 * np.pi * 2.1e6 * t), 0)
    assert_refused(_run(tmp_path, t, v), "tran.raw", "not quiet", words)


def test_release_dead_output_fails(tmp_path):
    """A flat 0 V output is quiet and has no peak: it must give no figure."""
    t = _grid()
    assert_refused(_run(tmp_path, t, np.zeros_like(t)), "tran.raw", "not regulating")


def test_release_not_settled_at_end_fails(tmp_path):
    """An output that ends at another level (a stuck sink, 60 mV low) gives no figure."""
    t, v = _release(1.200, [(400, 80), (3000, -60)])
    assert_refused(_run(tmp_path, t, v), "tran.raw", "end of the run", "not regulating")


def test_release_run_too_short_fails(tmp_path):
    """The run must hold 2 us after the edge; a 10.6 us edge on this 12.5 us run leaves none."""
    t, v = _release(1.200, RING_FIRST)
    assert_refused(_run(tmp_path, t, v, edge=5e-6 + 5.6e-6), "tran.raw", "no 2 us window after the release")


def test_release_window_before_start_fails():
    t, v = _release(1.200, RING_FIRST)
    with pytest.raises(FigureError, match="no 2 us window before it"):
        release_figures(t, v, 1e-6, EDGE)


@pytest.mark.parametrize("code", [32, -33, 1.5])
def test_release_code_outside_range_fails(tmp_path, code):
    t, v = _release(1.200, RING_FIRST)
    assert_refused(_run(tmp_path, t, v, code=code), "tran.raw", "trim code")


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "no_vector"])
def test_release_bad_raw_fails(tmp_path, damage):
    """A missing, truncated or garbled raw file, or one without vout, gives no figure."""
    if damage != "missing":
        t, v = _release(1.200, RING_FIRST)
        vectors = {"time": t, ("v(vin)" if damage == "no_vector" else "v(vout)"): v}
        path = write_raw(tmp_path / "tran.raw", vectors)
        data = path.read_bytes()
        if damage == "truncated":
            path.write_bytes(data[:-100])
        elif damage == "garbled":
            path.write_bytes(data.replace(b"No. Points:", b"No. Pints:"))
        result = measure("release_edges", tmp_path, "--t-release", str(T_REL), "--edge", str(EDGE))
    else:
        result = measure("release_edges", tmp_path, "--t-release", str(T_REL), "--edge", str(EDGE))
    words = {"missing": "no such file", "truncated": "truncated", "garbled": "garbled",
             "no_vector": "missing vector"}[damage]
    assert_refused(result, "tran.raw", words)


# ---------------------------------------------------------------- rel_trip (the level term alone)

def _sweep(trip=0.030, rest=0.46e-6, leak=2e-9, gain=0.08):
    """fb from 0.95 to 1.12 V; the sink leak + gain (fb - trip')^2 past a knee, crossing 10 uA at ref + trip."""
    vfb = np.arange(0.95, 1.12 + 1e-9, 0.25e-3)
    knee = 1.0 + trip - np.sqrt((10e-6 - leak) / gain)
    isink = leak + gain * np.clip(vfb - knee, 0, None) ** 2
    irel = np.full_like(vfb, rest)
    return vfb, isink, irel


def _trip(folder, vfb, isink, irel):
    write_raw(folder / "dc.raw", {"v-sweep": vfb, "vfb": vfb, "isink": isink, "irel": irel},
              plotname="DC transfer characteristic")
    return measure("rel_trip", folder)


@pytest.mark.parametrize("trip", [0.030, 0.042])
def test_rel_trip_known_answer(tmp_path, trip):
    vfb, isink, irel = _sweep(trip=trip)
    result = _trip(tmp_path, vfb, isink, irel)
    assert result.rc == 0, result
    got = result.figures
    assert got["trip_fb_mv"] == pytest.approx(trip * 1e3, abs=0.01)
    assert got["trip_mv"] == pytest.approx(trip * 1e3 * 1.2, abs=0.012)
    knee = 1.0 + trip - np.sqrt((10e-6 - 2e-9) / 0.08)
    assert got["drive_ua"] == pytest.approx((2e-9 + 0.08 * (1.0 + trip + 0.025 - knee) ** 2) * 1e6, rel=1e-3)
    assert got["sink_rest_na"] == pytest.approx(2.0, abs=1e-6)
    assert got["rest_ua"] == pytest.approx(0.46, abs=1e-9)


@pytest.mark.parametrize("case, words", [
    ("dead_bias", "the bias does not run"),
    ("on_at_rest", "on at rest"),
    ("never", "never reaches"),
    ("short_sweep", "before the drive point"),
])
def test_rel_trip_refusals(tmp_path, case, words):
    vfb, isink, irel = _sweep()
    if case == "dead_bias":
        irel = np.full_like(vfb, 1e-9)
    elif case == "on_at_rest":
        isink = isink + 20e-6
    elif case == "never":
        isink = np.full_like(vfb, 2e-9)
    else:
        keep = vfb <= 1.04
        vfb, isink, irel = vfb[keep], isink[keep], irel[keep]
    assert_refused(_trip(tmp_path, vfb, isink, irel), "dc.raw", words)


def test_rel_trip_sweep_not_spanning_ref_fails():
    vfb = np.linspace(1.01, 1.12, 100)
    with pytest.raises(FigureError, match="does not span ref"):
        from sescap.measure import rel_trip_figures
        rel_trip_figures(vfb, np.zeros_like(vfb), np.full_like(vfb, 0.4e-6))


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "no_vector"])
def test_rel_trip_bad_raw_fails(tmp_path, damage):
    if damage != "missing":
        vfb, isink, irel = _sweep()
        vectors = {"v-sweep": vfb, "vfb": vfb, "isink": isink}
        if damage != "no_vector":
            vectors["irel"] = irel
        path = write_raw(tmp_path / "dc.raw", vectors, plotname="DC transfer characteristic")
        if damage == "truncated":
            path.write_bytes(path.read_bytes()[:-100])
        elif damage == "garbled":
            path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    words = {"missing": "no such file", "truncated": "truncated", "garbled": "garbled",
             "no_vector": "missing vector"}[damage]
    assert_refused(measure("rel_trip", tmp_path), "dc.raw", words)
