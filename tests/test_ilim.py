"""ilim_onset and ilim_short figures (the current limit) from waveforms with known answers.

The waveforms are built here from numpy and written as ngspice raw files with
`write_raw`; each case states the figure it must give, or that it must give
none: a dead, oscillating or never-limited output prints no figure.
"""

from __future__ import annotations

import numpy as np
import pytest

from conftest import assert_refused, measure, write_raw

DT = 10e-9


def _grid(t_end, dt=DT):
    return np.arange(int(round(t_end / dt)) + 1) * dt


def _smooth(t, t0, t1):
    """0 before t0, 1 after t1, a raised-cosine edge between."""
    x = np.clip((t - t0) / (t1 - t0), 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * x)


# ---------------------------------------------------------------- onset

T_RAMP = 20e-6
RATE = 100.0          # A/s: 0.1 mA/us, as benches/ilim_onset.sp from 70 us


def _onset_wave(knee=8e-3, level=1.2, end=200e-6):
    """0 mA until 20 us, then a 0.1 mA/us ramp; vout falls 1 mV per mA (load regulation)
    and, past the knee, 0.2 V per mA down to 50 mV, where it stays."""
    t = _grid(end)
    iload = np.clip((t - T_RAMP) * RATE, 0, 16e-3)
    iload = np.where(t > 180e-6, 16e-3, iload)
    vout = level - 1.0 * iload - 200.0 * np.clip(iload - knee, 0, None)
    vout = np.maximum(vout, 0.05)
    return t, vout, iload


def _write_onset(folder, t, vout, iload):
    write_raw(folder / "tran.raw", {"time": t, "v(vout)": vout, "v(iload)": iload})
    return folder


def _onset(folder, *extra):
    return measure("ilim_onset", folder, "--t-ramp", str(T_RAMP), *extra)


def test_onset_known_answer(tmp_path):
    """98 % of 1.2 V is 1.176 V: 1 mV/mA to the knee at 8 mA (1.192 V), then 0.2 V/mA,
    so the crossing is at 8 mA + 16 mV / (201 mV/mA) = 8.0796 mA."""
    t, vout, iload = _onset_wave()
    result = _onset(_write_onset(tmp_path, t, vout, iload))
    assert result.rc == 0, result
    assert result.figures["ilim_onset_ma"] == pytest.approx(8.0 + 16.0 / 201.0, abs=2e-3)
    assert result.figures["ilim_level_v"] == pytest.approx(1.2, abs=1e-9)


def test_onset_dip_at_ramp_start_is_not_the_onset(tmp_path):
    """A dip below 98 % at the ramp's start that recovers (the no-load loop's response)
    is passed over: the onset is where vout falls for good."""
    t, vout, iload = _onset_wave()
    vout = vout - 0.03 * np.exp(-((t - 21e-6) / 0.5e-6) ** 2)
    result = _onset(_write_onset(tmp_path, t, vout, iload))
    assert result.rc == 0, result
    assert result.figures["ilim_onset_ma"] == pytest.approx(8.0796, abs=2e-3)


def test_onset_limit_cycle_on_the_way_down_fails(tmp_path):
    """A 3 mV oscillation from 5 mA on (a limit loop that cycles near its knee) turns the
    output dozens of times before the onset: no figure."""
    t, vout, iload = _onset_wave()
    vout = vout + 3e-3 * np.sin(2 * np.pi * 0.5e6 * t) * (iload > 5e-3)
    vout = np.where(t > 175e-6, 0.05, vout)
    assert_refused(_onset(_write_onset(tmp_path, t, vout, iload)), "tran.raw", "turns")


def test_onset_limit_cycle_while_limiting_fails(tmp_path):
    t, vout, iload = _onset_wave()
    vout = vout + 20e-3 * np.sin(2 * np.pi * 1e6 * t) * (t > 150e-6)
    assert_refused(_onset(_write_onset(tmp_path, t, vout, iload)), "tran.raw", "not quiet")


def test_onset_never_limited_fails(tmp_path):
    """An output that holds to the end of the ramp has no onset (not a figure of 16 mA)."""
    t, _, iload = _onset_wave()
    vout = 1.2 - 1.0 * iload
    assert_refused(_onset(_write_onset(tmp_path, t, vout, iload)), "tran.raw", "did not act")


def test_onset_dead_output_fails(tmp_path):
    t, _, iload = _onset_wave()
    vout = np.full_like(t, 0.02)
    assert_refused(_onset(_write_onset(tmp_path, t, vout, iload)), "tran.raw", "not regulating")


def test_onset_output_below_threshold_from_the_start_fails(tmp_path):
    t, vout, iload = _onset_wave()
    vout = np.where(t >= T_RAMP, 1.1, vout)
    vout = np.where(t > 150e-6, 0.05, vout)
    assert_refused(_onset(_write_onset(tmp_path, t, vout, iload)), "tran.raw", "below")


# ---------------------------------------------------------------- short

T_SHORT, T_RELEASE, T_END = 20e-6, 40e-6, 100e-6


def _short_wave(i_short=10e-3, tau=2e-6, peak=0.0, level=1.2):
    """vout at level, shorted through 1 Ohm from 20 to 40 us (i_short flows, vout =
    i_short x 1 Ohm), then back to level as 1 - exp(-t / tau), with a bump of `peak`
    volts 10 us after the removal."""
    t = _grid(T_END)
    in_short = (t > T_SHORT) & (t <= T_RELEASE)
    after = t > T_RELEASE
    vout = np.full_like(t, level)
    vout[in_short] = i_short * 1.0
    ta = t[after] - T_RELEASE
    vout[after] = i_short + (level - i_short) * (1 - np.exp(-ta / tau)) + peak * np.exp(-((ta - 10e-6) / 0.3e-6) ** 2)
    iin = np.where(in_short, i_short, 40e-6)
    return t, vout, iin


def _write_short(folder, t, vout, iin):
    write_raw(folder / "tran.raw", {"time": t, "v(vout)": vout, "i(iin)": iin})
    return folder


def _short(folder):
    return measure("ilim_short", folder, "--t-short", str(T_SHORT), "--t-release", str(T_RELEASE))


def test_short_known_answer(tmp_path):
    """10 mA in the short; recovery: 1.2 - 1.19 exp(-t / 2 us) within 2 % (24 mV) of
    1.2 V at t = 2 us x ln(1.19 / 0.024) = 7.8066 us; no overshoot, peak 1.2 V."""
    t, vout, iin = _short_wave()
    result = _short(_write_short(tmp_path, t, vout, iin))
    assert result.rc == 0, result
    assert result.figures["ilim_short_ma"] == pytest.approx(10.0, abs=1e-6)
    assert result.figures["ilim_short_vout_mv"] == pytest.approx(10.0, abs=1e-6)
    assert result.figures["ilim_recover_us"] == pytest.approx(2.0 * np.log(1.19 / 0.024), abs=0.02)
    assert result.figures["ilim_recover_peak_v"] == pytest.approx(1.2, abs=1e-6)


def test_short_recovery_peak(tmp_path):
    """A 150 mV bump 10 us after the removal (vout 1.19995 V there) reads as the peak,
    1.34995 V, and the recovery waits for it to fall back within 2 % (24 mV)."""
    t, vout, iin = _short_wave(peak=0.15)
    result = _short(_write_short(tmp_path, t, vout, iin))
    assert result.rc == 0, result
    assert result.figures["ilim_recover_peak_v"] == pytest.approx(1.2 - 1.19 * np.exp(-5) + 0.15, abs=2e-4)
    # the end of the bump: 1.2 - 1.19 exp(-x / 2) + 0.15 exp(-((x - 10) / 0.3)^2) = 1.224 (x in us),
    # solved by bisection on its falling side
    f = lambda x: 1.2 - 1.19 * np.exp(-x / 2) + 0.15 * np.exp(-(((x - 10) / 0.3) ** 2)) - 1.224
    lo, hi = 10.0, 11.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    assert result.figures["ilim_recover_us"] == pytest.approx(lo, abs=0.01)


def test_short_limit_cycle_fails(tmp_path):
    """A 2 mA p-p cycle of the input current in the short (2 mV on vout through 1 Ohm,
    over load_step's 1 mV): no figure."""
    t, vout, iin = _short_wave()
    cyc = 1e-3 * np.sin(2 * np.pi * 2e6 * t) * ((t > T_SHORT) & (t <= T_RELEASE))
    assert_refused(_short(_write_short(tmp_path, t, vout + cyc, iin + cyc)), "tran.raw", "not quiet")


def test_short_current_cycle_alone_fails(tmp_path):
    """0.4 mA p-p in the input current (0.4 mV on vout, under 1 mV) is still a limit cycle."""
    t, vout, iin = _short_wave()
    cyc = 0.2e-3 * np.sin(2 * np.pi * 2e6 * t) * ((t > T_SHORT) & (t <= T_RELEASE))
    assert_refused(_short(_write_short(tmp_path, t, vout + cyc * 1.0, iin + cyc)), "tran.raw",
                   "input current in the short")


def test_short_not_applied_fails(tmp_path):
    """vout holding 1.2 V through the 'short' draws nothing: that is no short, no figure."""
    t, _, iin = _short_wave()
    vout = np.full_like(t, 1.2)
    iin = np.full_like(t, 40e-6)
    assert_refused(_short(_write_short(tmp_path, t, vout, iin)), "tran.raw", "not shorted")


def test_short_never_recovers_fails(tmp_path):
    """An output that stays at 10 mV after the removal is quiet but dead: no figure."""
    t, vout, iin = _short_wave()
    vout = np.where(t > T_SHORT, 0.01, vout)
    assert_refused(_short(_write_short(tmp_path, t, vout, iin)), "tran.raw", "not regulating")


def test_short_not_regulating_before_fails(tmp_path):
    t, vout, iin = _short_wave(level=1.3)
    assert_refused(_short(_write_short(tmp_path, t, vout, iin)), "tran.raw", "before the short")


def test_short_still_recovering_at_end_fails(tmp_path):
    t, vout, iin = _short_wave(tau=30e-6)
    assert_refused(_short(_write_short(tmp_path, t, vout, iin)), "tran.raw", "not quiet")
