"""The trim's figures: the scan over every code (range, steps, monotonicity, tap switches, leakage),
the fb pole of the loop bench, and the loop's operating-point check at a trim code.

The scan's inputs are synthetic waveforms written with `write_raw` in the
shape of benches/trim_scan.sp's files (tran.raw and the switch file sel.raw):
a staircase of known levels, each code settling with a known time constant,
and switch nodes whose figures follow from the formulas in closed form.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import assert_refused, measure, run_deck, write_raw
from sescap.measure import (FigureError, TRIM_CODES, fb_pole_hz, trim_code_vout, trim_leak_frac,
                            trim_scan_levels, trim_step_figures, trim_switch_figures)

T0, THOLD = 40e-6, 10e-6
T_END = T0 + TRIM_CODES * THOLD
TAU = 0.3e-6          # s: each code's settling, as the regulator's at tt (about 0.3 us)
VIN = 1.8


def nominal_levels(step=1.25e-3, bump=None):
    """Levels of codes -32..+31: 1.2 V at code 0 and equal steps, with bump = {k: extra step before k}."""
    steps = np.full(TRIM_CODES - 1, step)
    for k, extra in (bump or {}).items():
        steps[k - 1] += extra
    levels = np.concatenate(([0.0], np.cumsum(steps)))
    return levels - levels[32] + 1.2


def staircase(t, levels, tau=TAU, tail=None):
    """vout(t): the reset level until T0, then level k from T0 + k THOLD, each reached exponentially.

    tail = (k, amplitude, tau2) adds a slow exponential of that amplitude after code k's edge.
    """
    v = np.full(t.shape, levels[32], dtype=float)
    prev = levels[32]
    for k, level in enumerate(levels):
        tk = T0 + k * THOLD
        inside = (t >= tk) & (t < tk + THOLD) if k < len(levels) - 1 else (t >= tk)
        v[inside] = level + (prev - level) * np.exp(-(t[inside] - tk) / tau)
        if tail is not None and tail[0] == k:
            v[inside] += tail[1] * np.exp(-(t[inside] - tk) / tail[2])
        prev = level
    return v


def tran_grid():
    return np.linspace(0, T_END, int(round(T_END / 25e-9)) + 1)


def sel_grid():
    return np.linspace(0, T_END, int(round(T_END / 0.5e-6)) + 1)


def selected(ts):
    """Index of the selected switch at each time of ts (32, code 0, before the scan)."""
    k = np.floor((ts - T0) / THOLD + 1e-9).astype(int)
    return np.where(ts < T0, 32, np.clip(k, 0, TRIM_CODES - 1))


def switch_nodes(ts, drop_of_k, fb=1.0, vout=1.2, tap_low=0.95, sel_low=0.0, sel_high=1.2):
    """fb, vout, sel (64 x n), taps (64 x n): switch k selected in hold k, its tap drop_of_k(k) below fb."""
    n = ts.size
    ks = selected(ts)
    sel = np.full((TRIM_CODES, n), sel_high)
    taps = np.full((TRIM_CODES, n), tap_low)
    for i, k in enumerate(ks):
        sel[k, i] = sel_low
        taps[k, i] = fb - drop_of_k(k)
    return np.full(n, fb), np.full(n, vout), sel, taps


def expected_shift(drop, fb=1.0, vout=1.2, istr=24e-6, ron=1350.0):
    """The leakage's output shift for a drop fb - v(t[k]), by the formula of trim_switch_figures."""
    vt = fb - drop
    i = drop / ron
    rth = (vout - vt) * vt / (vout * istr)
    return -i * (ron + rth) * vout / vt


def write_scan(folder, levels, drop_of_k=lambda k: 1e-9 * (k - 20), tail=None, istr=24e-6, ron=1350.0,
               names=None, sel_low=0.0, sel_high=1.2):
    folder.mkdir(parents=True, exist_ok=True)
    t = tran_grid()
    write_raw(folder / "tran.raw", {"time": t, "v(vout)": staircase(t, levels, tail=tail),
                                    "v(vin)": np.full(t.size, VIN)})
    ts = sel_grid()
    fb, vout, sel, taps = switch_nodes(ts, drop_of_k, sel_low=sel_low, sel_high=sel_high)
    vectors = {"time": ts, "v(fb)": fb, "i(istr)": np.full(ts.size, istr),
               "ron_probe": np.full(ts.size, ron), "v(vout)": vout}
    for j in range(TRIM_CODES):
        vectors[f"v(xdut.sel_n{j})"] = sel[j]
    for j in range(TRIM_CODES):
        vectors[f"v(xdut.xcore.xpass.t[{j}])"] = taps[j]
    if names is not None:
        vectors = {names.get(k, k): v for k, v in vectors.items() if names.get(k, k) is not None}
    write_raw(folder / "sel.raw", vectors)
    return folder


def run_scan(folder):
    return measure("trim_scan", folder, "--t0", str(T0), "--thold", str(THOLD))


# ---------------------------------------------------------------- codes and the divider


def test_trim_code_vout_follows_the_divider():
    """Code 0 is the reset output; -32 and +31 give the design ratios' outputs (about -38.7 and +40 mV)."""
    assert trim_code_vout(0) == pytest.approx(1.2, abs=1e-12)
    rm, rf = 1373.0, 42.85
    total = 34 * rm + 64 * rf
    beta = lambda j: (29 * rm + (64 - j) * rf) / total
    assert trim_code_vout(-32) == pytest.approx(1.2 * beta(32) / beta(0), rel=1e-12)
    assert trim_code_vout(31) == pytest.approx(1.2 * beta(32) / beta(63), rel=1e-12)
    assert 1.160 < trim_code_vout(-32) < 1.163 and 1.239 < trim_code_vout(31) < 1.242
    assert trim_code_vout(-32.0) == trim_code_vout(-32)


@pytest.mark.parametrize("code", [32, -33, 0.5, 100])
def test_trim_code_outside_the_codes_fails(code):
    with pytest.raises(FigureError, match="not an integer from -32 to 31"):
        trim_code_vout(code)


# ---------------------------------------------------------------- levels, steps, range


def test_scan_reads_known_staircase():
    """Known answer: equal 1.25 mV steps, settled with tau = 0.3 us within each 10 us hold."""
    levels = nominal_levels()
    t = tran_grid()
    got, drift = trim_scan_levels(t, staircase(t, levels), np.full(t.size, VIN), T0, THOLD)
    np.testing.assert_allclose(got, levels, atol=1e-9)
    assert drift < 1e-9
    fig = trim_step_figures(got)
    assert fig["step_max_mv"] == pytest.approx(1.25, abs=1e-5)
    assert fig["step_min_mv"] == pytest.approx(1.25, abs=1e-5)
    assert fig["range_up_mv"] == pytest.approx(31 * 1.25, abs=1e-4)
    assert fig["range_down_mv"] == pytest.approx(32 * 1.25, abs=1e-4)
    assert fig["range_mv"] == pytest.approx(31 * 1.25, abs=1e-4)
    assert fig["nonmonotonic_steps"] == 0
    assert fig["vout_code0_v"] == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("k_big, k_small", [(3, 60), (60, 3)])
def test_steps_pick_the_worst_in_either_order(k_big, k_small):
    """The largest and the least step are found wherever they lie along the codes."""
    levels = nominal_levels(bump={k_big: 0.2e-3, k_small: -0.3e-3})
    fig = trim_step_figures(levels)
    assert fig["step_max_mv"] == pytest.approx(1.45, abs=1e-9)
    assert fig["step_min_mv"] == pytest.approx(0.95, abs=1e-9)


@pytest.mark.parametrize("lower, up, down", [("up", 31 * 1.25 - 2.0, 32 * 1.25),
                                             ("down", 31 * 1.25, 32 * 1.25 - 5.0)])
def test_range_is_the_lesser_side_in_either_order(lower, up, down):
    bump = {50: -2.0e-3} if lower == "up" else {10: -5.0e-3}
    fig = trim_step_figures(nominal_levels(bump=bump))
    assert fig["range_up_mv"] == pytest.approx(up, abs=1e-9)
    assert fig["range_down_mv"] == pytest.approx(down, abs=1e-9)
    assert fig["range_mv"] == pytest.approx(min(up, down), abs=1e-9)


def test_nonmonotonic_steps_counts_zero_and_negative_steps():
    """Two adjacent taps exchanged: +2 steps, -1 step, +2 steps; a zero step counts too."""
    levels = nominal_levels()
    swapped = levels.copy()
    swapped[20], swapped[21] = levels[21], levels[20]
    fig = trim_step_figures(swapped)
    assert fig["nonmonotonic_steps"] == 1
    assert fig["step_min_mv"] == pytest.approx(-1.25, abs=1e-9)
    assert fig["step_max_mv"] == pytest.approx(2.5, abs=1e-9)
    flat = levels.copy()
    flat[41] = flat[40]
    assert trim_step_figures(flat)["nonmonotonic_steps"] == 1
    assert trim_step_figures(swapped[::-1])["nonmonotonic_steps"] == 62


def test_wrong_number_of_levels_fails():
    with pytest.raises(FigureError, match="one for each of the 64 codes"):
        trim_step_figures(nominal_levels()[:63])


def test_unsettled_code_fails():
    """A slow tail (20 us) of 0.2 mV after code +5's edge: quiet within 20 uV p-p, yet 13 uV from the window before."""
    levels = nominal_levels()
    t = tran_grid()
    v = staircase(t, levels, tail=(37, 0.2e-3, 20e-6))
    with pytest.raises(FigureError, match=r"code \+5 is not settled"):
        trim_scan_levels(t, v, np.full(t.size, VIN), T0, THOLD)


def test_ringing_code_fails_as_not_quiet():
    levels = nominal_levels()
    t = tran_grid()
    v = staircase(t, levels) + np.where((t > T0 + 9 * THOLD) & (t < T0 + 10 * THOLD),
                                        50e-6 * np.sin(2 * np.pi * 2e6 * t), 0.0)
    with pytest.raises(FigureError, match=r"code -23 .* not quiet"):
        trim_scan_levels(t, v, np.full(t.size, VIN), T0, THOLD)


def test_output_not_regulating_fails():
    levels = nominal_levels() - 0.2
    t = tran_grid()
    with pytest.raises(FigureError, match="not regulating"):
        trim_scan_levels(t, staircase(t, levels), np.full(t.size, VIN), T0, THOLD)


def test_scan_longer_than_run_fails():
    t = tran_grid()
    with pytest.raises(FigureError, match="reaches outside the run"):
        trim_scan_levels(t, staircase(t, nominal_levels()), np.full(t.size, VIN), T0, 11e-6)
    with pytest.raises(FigureError, match="leaves no room"):
        trim_scan_levels(t, staircase(t, nominal_levels()), np.full(t.size, VIN), T0, 4e-6)


# ---------------------------------------------------------------- tap switches and leakage


@pytest.mark.parametrize("slope", [+1, -1])
def test_switch_figures_known_answer_in_either_order(slope):
    """Drops of 1 nV per code rising or falling: the worst shift is at the far end each time."""
    drop = (lambda k: 1e-9 * (k - 20)) if slope > 0 else (lambda k: 1e-9 * (40 - k))
    worst = 43e-9 if slope > 0 else 40e-9
    ts = sel_grid()
    fb, vout, sel, taps = switch_nodes(ts, drop)
    fig = trim_switch_figures(ts, fb, vout, sel, taps, np.full(ts.size, 24e-6), np.full(ts.size, 1350.0),
                              T0, THOLD)
    assert fig["sel_on_vsg_min_v"] == pytest.approx(1.0, abs=1e-12)
    assert fig["off_vsg_max_v"] == pytest.approx(-0.2, abs=1e-12)
    assert fig["leak_i_max_pa"] == pytest.approx(worst / 1350.0 * 1e12, rel=1e-6)
    assert fig["leak_shift_max_uv"] == pytest.approx(abs(expected_shift(worst)) * 1e6, rel=1e-6)
    assert fig["ron_sel_max_ohm"] == pytest.approx(1350.0)
    # magnitude check by hand: 43 nV over 1350 Ohm is 31.9 pA; Rth at a 1.0 V tap of a 1.2 V,
    # 24 uA string is 0.2 * 1.0 / (1.2 * 24e-6) = 6944 Ohm; shift 31.9 pA * 8294 Ohm * 1.2 = 0.317 uV
    if slope > 0:
        assert fig["leak_shift_max_uv"] == pytest.approx(0.3170, abs=2e-4)


@pytest.mark.parametrize("k_weak", [2, 61])
def test_weakest_on_and_strongest_off_switch_are_found(k_weak):
    """One code whose selected line sits at 0.3 V, and one unselected line at 1.05 V, anywhere."""
    ts = sel_grid()
    fb, vout, sel, taps = switch_nodes(ts, lambda k: 0.0)
    hold = selected(ts) == k_weak
    sel[k_weak, hold] = 0.3
    other = 63 - k_weak
    sel[other, hold] = 1.05
    fig = trim_switch_figures(ts, fb, vout, sel, taps, np.full(ts.size, 24e-6), np.full(ts.size, 1350.0),
                              T0, THOLD)
    assert fig["sel_on_vsg_min_v"] == pytest.approx(0.7, abs=1e-12)
    assert fig["off_vsg_max_v"] == pytest.approx(-0.05, abs=1e-12)
    assert fig["leak_shift_max_uv"] == 0.0


def test_decoder_selecting_the_wrong_line_shows_in_both_switch_figures():
    """Switch 20's line is low in hold 21 and 21's in hold 20 (adjacent lines exchanged)."""
    ts = sel_grid()
    fb, vout, sel, taps = switch_nodes(ts, lambda k: 0.0)
    ks = selected(ts)
    sel[[20, 21]] = 1.2
    sel[20, ks == 21] = 0.0
    sel[21, ks == 20] = 0.0
    fig = trim_switch_figures(ts, fb, vout, sel, taps, np.full(ts.size, 24e-6), np.full(ts.size, 1350.0),
                              T0, THOLD)
    assert fig["sel_on_vsg_min_v"] == pytest.approx(-0.2, abs=1e-12)
    assert fig["off_vsg_max_v"] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("what, match", [("ron", "on resistance is not positive"),
                                         ("istr", "string current is not positive")])
def test_dead_probe_fails(what, match):
    ts = sel_grid()
    fb, vout, sel, taps = switch_nodes(ts, lambda k: 1e-9)
    istr = np.full(ts.size, 24e-6)
    ron = np.full(ts.size, 1350.0)
    (ron if what == "ron" else istr)[:] *= -1
    with pytest.raises(FigureError, match=match):
        trim_switch_figures(ts, fb, vout, sel, taps, istr, ron, T0, THOLD)


def test_switch_file_too_coarse_fails():
    ts = np.linspace(0, T_END, int(round(T_END / 2e-6)) + 1)
    fb, vout, sel, taps = switch_nodes(ts, lambda k: 1e-9)
    with pytest.raises(FigureError, match="at least 3 needed"):
        trim_switch_figures(ts, fb, vout, sel, taps, np.full(ts.size, 24e-6), np.full(ts.size, 1350.0),
                            T0, THOLD)


def test_leak_frac_needs_a_positive_step():
    assert trim_leak_frac(0.125, 1.25) == pytest.approx(1e-4)
    assert trim_leak_frac(0.125, 0.0) is None
    assert trim_leak_frac(0.125, -1.25) is None


# ---------------------------------------------------------------- the command


def test_command_prints_every_figure(tmp_path):
    folder = write_scan(tmp_path / "scan", nominal_levels())
    result = run_scan(folder)
    assert result.rc == 0, result
    got = result.figures
    assert set(got) == {"range_up_mv", "range_down_mv", "range_mv", "step_max_mv", "step_min_mv",
                        "nonmonotonic_steps", "vout_code0_v", "scan_drift_max_uv", "sel_on_vsg_min_v",
                        "off_vsg_max_v", "leak_shift_max_uv", "leak_i_max_pa", "ron_sel_max_ohm",
                        "leak_shift_frac"}
    assert got["range_mv"] == pytest.approx(38.75, abs=1e-4)
    assert got["step_max_mv"] == pytest.approx(1.25, abs=1e-5)
    assert got["nonmonotonic_steps"] == 0
    assert got["sel_on_vsg_min_v"] == pytest.approx(1.0, abs=1e-6)
    assert got["off_vsg_max_v"] == pytest.approx(-0.2, abs=1e-6)
    want = abs(expected_shift(43e-9)) * 1e6
    assert got["leak_shift_max_uv"] == pytest.approx(want, rel=1e-5)
    assert got["leak_shift_frac"] == pytest.approx(want * 1e-3 / 1.25, rel=1e-4)


def test_command_with_exchanged_taps_counts_the_step_and_leaves_the_leak_fraction_out(tmp_path):
    levels = nominal_levels()
    levels[20], levels[21] = levels[21].copy(), levels[20].copy()
    result = run_scan(write_scan(tmp_path / "scan", levels))
    assert result.rc == 0, result
    assert result.figures["nonmonotonic_steps"] == 1
    assert "leak_shift_frac" not in result.figures
    assert "leak_shift_frac left out" in result.stderr


def test_command_missing_switch_file_fails(tmp_path):
    folder = write_scan(tmp_path / "scan", nominal_levels())
    (folder / "sel.raw").unlink()
    assert_refused(run_scan(folder), "sel.raw", "no such file")


def test_command_switch_file_without_a_tap_fails(tmp_path):
    folder = write_scan(tmp_path / "scan", nominal_levels(), names={"v(xdut.xcore.xpass.t[17])": None})
    assert_refused(run_scan(folder), "sel.raw", "t[17]")


def test_command_garbled_transient_fails(tmp_path):
    folder = write_scan(tmp_path / "scan", nominal_levels())
    data = (folder / "tran.raw").read_bytes()
    (folder / "tran.raw").write_bytes(data[:len(data) // 2])
    assert_refused(run_scan(folder), "tran.raw")


def test_command_unsettled_scan_fails(tmp_path):
    folder = write_scan(tmp_path / "scan", nominal_levels(), tail=(0, 0.2e-3, 20e-6))
    assert_refused(run_scan(folder), "tran.raw", "not settled")


# ---------------------------------------------------------------- the fb pole


def test_fb_pole_of_one_pole_divider():
    f = np.logspace(1, 9, 321)
    fp = 75e6
    h = (5 / 6) / (1 + 1j * f / fp)
    pole, found = fb_pole_hz(f, h * 0.3, np.full(f.size, 0.3 + 0j))
    assert found
    assert pole == pytest.approx(fp, rel=2e-3)


def test_fb_pole_with_feedforward_never_reaching_3db_is_the_sweeps_end():
    """A zero at 1.3 times the pole: |H| never falls 3 dB, and the sweep's end is a lower bound."""
    f = np.logspace(1, 9, 321)
    h = (5 / 6) * (1 + 1j * f / 97.5e6) / (1 + 1j * f / 75e6)
    pole, found = fb_pole_hz(f, h, np.ones(f.size, dtype=complex))
    assert not found and pole == f[-1]


@pytest.mark.parametrize("scale, match", [(0.0, "not a divider's ratio"), (2.0, "not a divider's ratio")])
def test_fb_pole_refuses_a_transfer_that_is_no_divider(scale, match):
    f = np.logspace(1, 9, 81)
    with pytest.raises(FigureError, match=match):
        fb_pole_hz(f, np.full(f.size, scale * (5 / 6) + 0j), np.ones(f.size, dtype=complex))
    with pytest.raises(FigureError, match="no excitation at the output"):
        fb_pole_hz(f, np.ones(f.size, dtype=complex), np.zeros(f.size, dtype=complex))
