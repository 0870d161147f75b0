"""iq_off and enable figures (the enable) from waveforms with known answers.

The waveforms are built here from numpy and written as ngspice raw files with
`write_raw`; each case states the figure it must give, or that it must give
none.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import assert_refused, measure, write_raw
from sescap.measure import FigureError, enable_figures, iq_off_figures


def _grid(t_end, dt):
    return np.arange(int(round(t_end / dt)) + 1) * dt


def _write(folder, **vectors):
    names = {"time": "time", "vout": "v(vout)", "vin": "v(vin)", "iin": "i(iin)"}
    write_raw(folder / "tran.raw", {names[k]: v for k, v in vectors.items()})
    return folder


# ---------------------------------------------------------------- iq_off

T_OFF_END = 200e-6


def _off(folder, vout, iin):
    t = _grid(T_OFF_END, 100e-9)
    return measure("iq_off", _write(folder, time=t, vout=vout(t), iin=iin(t)))


def test_iq_off_mean_of_last_window(tmp_path):
    """A flat 5 nA with a 1 nA ripple of whole periods in the last 20 us reads 5 nA."""
    result = _off(tmp_path, lambda t: np.full_like(t, 2e-3),
                  lambda t: 5e-9 + 1e-9 * np.sin(2 * np.pi * 1e6 * t))
    assert result.rc == 0, result
    assert result.figures == {"iq_off_na": pytest.approx(5.0, abs=1e-3), "vout_off_mv": pytest.approx(2.0, abs=1e-6)}


def test_iq_off_regulator_running_reads_its_current(tmp_path):
    """A regulator that runs with en low (the enable's fault) gives its whole current as the
    off current, 37 uA = 37000 nA, which fails the row by itself; vout_off_mv shows 1200."""
    result = _off(tmp_path, lambda t: np.full_like(t, 1.2), lambda t: np.full_like(t, 37e-6))
    assert result.rc == 0, result
    assert result.figures == {"iq_off_na": pytest.approx(37000, rel=1e-6), "vout_off_mv": pytest.approx(1200, rel=1e-6)}


def test_iq_off_slow_tail_reads_its_window_mean(tmp_path):
    """A current falling as 1/t (a node charging through off devices), 100 nA at 100 us:
    its halves of the last 20 us differ by about 5 %, so it counts as settled, and the
    figure is its mean there, 100 nA x 100 us x ln(200/180) / 20 us."""
    result = _off(tmp_path, lambda t: np.zeros_like(t), lambda t: 100e-9 * 100e-6 / np.maximum(t, 1e-6))
    assert result.rc == 0, result
    expected = 100.0 * 100e-6 * math.log(200 / 180) / 20e-6
    assert result.figures["iq_off_na"] == pytest.approx(expected, rel=1e-4)
    assert result.figures["vout_off_mv"] == 0


def test_iq_off_relaxing_regulator_reads_its_mean_current(tmp_path):
    """A regulator that relaxes between 0.4 and 0.9 V with en low (the enable's planted fault)
    is not off: its mean current in the window is the figure, although vout is not quiet."""
    def vout(t):
        return 0.65 + 0.25 * np.sign(np.sin(2 * np.pi * 0.5e6 * t))
    def iin(t):
        return 3e-6 + 2e-6 * np.sign(np.sin(2 * np.pi * 0.5e6 * t))   # ten whole periods in 20 us
    result = _off(tmp_path, vout, iin)
    assert result.rc == 0, result
    assert result.figures["iq_off_na"] == pytest.approx(3000, rel=2e-2)
    assert result.figures["vout_off_mv"] == pytest.approx(650, rel=2e-2)


@pytest.mark.parametrize("case, words", [
    ("moving", "not quiet"),              # an off vout still moving in the window
    ("rising", "not settled"),            # a current rising in the window: something turning on
    ("negative", "not a current drawn"),
])
def test_iq_off_refusals(tmp_path, case, words):
    vout = {"moving": lambda t: 5e-3 * np.sin(2 * np.pi * 1e5 * t)}.get(case, lambda t: np.zeros_like(t))
    iin = {"rising": lambda t: 5e-9 + 20e-9 * np.clip((t - 185e-6) / 10e-6, 0, 1),
           "negative": lambda t: np.full_like(t, -5e-9)}.get(case, lambda t: np.full_like(t, 5e-9))
    assert_refused(_off(tmp_path, vout, iin), "tran.raw", words)


def test_iq_off_function_halves():
    """The settling check compares the window's halves: 10 % or 0.5 nA, whichever is larger."""
    t = _grid(T_OFF_END, 100e-9)
    vout = np.zeros_like(t)
    step = np.where(t > T_OFF_END - 10e-6, 1.0, 0.0)
    assert iq_off_figures(t, vout, 2e-9 + 0.4e-9 * step)["iq_off_na"] > 0      # 0.4 nA apart: settled
    with pytest.raises(FigureError, match="not settled"):
        iq_off_figures(t, vout, 2e-9 + 0.6e-9 * step)                         # 0.6 nA apart
    assert iq_off_figures(t, vout, 50e-9 + 4e-9 * step)["iq_off_na"] > 0      # 8 % apart
    with pytest.raises(FigureError, match="not settled"):
        iq_off_figures(t, vout, 50e-9 + 6e-9 * step)                          # 12 % apart


# ---------------------------------------------------------------- enable

T_EN, T_EN_END = 40e-6, 100e-6


def _enable_wave(t, t0=T_EN + 1e-6, tau=1.5e-6, over=0.0, final=1.2):
    """Off (0 V) until t0, then final (1 - exp(-x/tau)) plus an overshoot bump of height `over`."""
    x = np.clip(t - t0, 0, None)
    bump = over * (x / (2 * tau)) * np.exp(1 - x / (2 * tau))     # peaks at `over`, x = 2 tau
    return final * (1 - np.exp(-x / tau)) + bump


def _enable(folder, vout, vin=None):
    t = _grid(T_EN_END, 10e-9)
    vin_t = np.full_like(t, 1.8) if vin is None else vin(t)
    return measure("enable", _write(folder, time=t, vout=vout(t), vin=vin_t), "--t-en", str(T_EN))


def test_enable_known_answer(tmp_path):
    """vout = 1.2 (1 - exp(-(t - t0)/tau)) from t0 = t_en + 1 us: within 2 % from t0 + tau ln 50."""
    t0, tau = T_EN + 1e-6, 1.5e-6
    result = _enable(tmp_path, lambda t: _enable_wave(t, t0, tau))
    assert result.rc == 0, result
    assert result.figures["settle_us"] == pytest.approx((t0 + tau * math.log(50) - T_EN) * 1e6, abs=0.005)
    assert result.figures["peak_v"] == pytest.approx(1.2, abs=1e-6)


def test_enable_peak_of_an_overshoot(tmp_path):
    """A start that overshoots: peak_v is the waveform's maximum, well above the final level."""
    t = _grid(T_EN_END, 10e-9)
    wave = _enable_wave(t, over=0.3)
    result = _enable(tmp_path, lambda tt: _enable_wave(tt, over=0.3))
    assert result.rc == 0, result
    assert result.figures["peak_v"] == pytest.approx(float(wave.max()), abs=1e-6)
    assert result.figures["peak_v"] > 1.32


@pytest.mark.parametrize("case, words", [
    ("already_on", "not off"),            # the regulator ran before en rose: no start from en
    ("never_starts", "did not start"),
    ("still_moving", "not quiet"),        # still rising at the end
    ("input_ramping", "not quiet"),       # the input not yet settled at en's edge
])
def test_enable_refusals(tmp_path, case, words):
    vout = {"already_on": lambda t: np.full_like(t, 1.2),
            "never_starts": lambda t: np.zeros_like(t),
            "still_moving": lambda t: np.where(t > T_EN, 1.17 + 1e-3 * (t - T_EN) / 1e-6, 0.0)}.get(
        case, lambda t: _enable_wave(t))
    vin = (lambda t: np.minimum(1.8, 1.8 * t / (T_EN + 2e-6))) if case == "input_ramping" else None
    assert_refused(_enable(tmp_path, vout, vin), "tran.raw", words)


def test_enable_edge_outside_run_fails():
    t = _grid(T_EN_END, 10e-9)
    v = _enable_wave(t)
    with pytest.raises(FigureError, match="no 5 us"):
        enable_figures(t, v, np.full_like(t, 1.8), 2e-6)
    with pytest.raises(FigureError, match="leaving no"):
        enable_figures(t, v, np.full_like(t, 1.8), 97e-6)
