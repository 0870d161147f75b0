"""PSR from an ngspice AC run of an ideal first-order path (tests/cases/rc_psr.cir).

psr_min_db (review D1) also from a synthetic resonant response with a known
minimum, written with `write_raw`.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import assert_refused, measure, run_deck, write_raw
from sescap.measure import FigureError, psr_floor

IB_DESIGN = "5e-6"


def _psr_folder(tmp_path, vop=1.2, ibop=5e-6, **params):
    run_deck("rc_psr.cir", tmp_path, **params)
    run_deck("op_point.cir", tmp_path, vop=vop, ibop=ibop)
    return tmp_path


def expected_psr(freq, r=1e6, c=0.5e-9):
    return 10 * math.log10(1 + (2 * math.pi * freq * r * c) ** 2)


def test_psr_known_answer(tmp_path):
    folder = _psr_folder(tmp_path)
    for ac in ("ac.raw", "ac_ascii.raw"):
        result = measure("psr", folder, "--ib-design", IB_DESIGN, "--ac", ac)
        assert result.rc == 0, result
        assert set(result.figures) == {"psr_db", "psr_min_db", "psr_min_hz"}
        # 20 points a decade, log-f interpolation: within 0.01 dB
        assert result.figures["psr_db"] == pytest.approx(expected_psr(10e3), abs=0.01)
        # a first-order path rejects least at the sweep's first point, 10 Hz
        assert result.figures["psr_min_db"] == pytest.approx(expected_psr(10), abs=1e-4)
        assert result.figures["psr_min_hz"] == pytest.approx(10, rel=1e-9)
    # between grid points, and at another frequency
    result = measure("psr", folder, "--ib-design", IB_DESIGN, "--freq", "37e3")
    assert result.figures["psr_db"] == pytest.approx(expected_psr(37e3), abs=0.01)


def test_frequency_outside_sweep_fails(tmp_path):
    folder = _psr_folder(tmp_path, fstart=20e3)
    assert_refused(measure("psr", folder, "--ib-design", IB_DESIGN), "ac.raw", "outside the sweep")


def test_dead_operating_point_fails(tmp_path):
    """R5: vout 0 and ib 0 would read a large, passing PSR; no figure instead."""
    folder = _psr_folder(tmp_path, vop=0, ibop=0)
    assert_refused(measure("psr", folder, "--ib-design", IB_DESIGN), "op.raw", "wrong operating point")


def test_bias_current_far_from_design_fails(tmp_path):
    folder = _psr_folder(tmp_path, ibop=1e-6)
    assert_refused(measure("psr", folder, "--ib-design", IB_DESIGN), "op.raw", "ib = 1e-06 A")


def test_operating_point_file_must_have_one_point(tmp_path):
    folder = _psr_folder(tmp_path)
    (folder / "op.raw").write_bytes((folder / "ac.raw").read_bytes())
    assert_refused(measure("psr", folder, "--ib-design", IB_DESIGN), "op.raw", "expected exactly 1")


# ---------------------------------------------------------------- psr_min_db (review D1)

F_GRID = 10 ** (1 + np.arange(141) / 20)     # 10 Hz to 100 MHz, 20 points a decade
F_PEAK = 10 ** 7.25                          # 17.78 MHz, a point of the grid


def resonant_response(f, floor_db=35.0, peak_gain=10 ** (3.0 / 20), q=1.1):
    """vout/vin: a flat path at -floor_db plus a band-pass at F_PEAK whose gain there is peak_gain.

    At F_PEAK the band-pass is real and equal to peak_gain; the flat path adds
    10**(-floor_db/20) in phase, so the least rejection is
    -20 log10(peak_gain + 10**(-floor_db/20)) at F_PEAK (-3.11 dB by default).
    """
    x = np.asarray(f) / F_PEAK
    bandpass = peak_gain * (1j * x / q) / (1 - x ** 2 + 1j * x / q)
    return 10 ** (-floor_db / 20) + bandpass


def _synthetic_psr(folder, f, h):
    write_raw(folder / "ac.raw", {"frequency": f.astype(complex), "v(vout)": h * 0.5,
                                  "v(vin)": np.full(f.size, 0.5 + 0j)}, plotname="AC Analysis")
    run_deck("op_point.cir", folder, vop=1.2, ibop=5e-6)
    return folder


def test_psr_min_known_answer(tmp_path):
    folder = _synthetic_psr(tmp_path, F_GRID, resonant_response(F_GRID))
    result = measure("psr", folder, "--ib-design", IB_DESIGN)
    assert result.rc == 0, result
    expected = -20 * math.log10(10 ** (3.0 / 20) + 10 ** (-35.0 / 20))
    assert result.figures["psr_min_db"] == pytest.approx(expected, abs=1e-5)   # printed to 7 digits
    assert result.figures["psr_min_hz"] == pytest.approx(F_PEAK, rel=1e-6)
    assert result.figures["psr_min_db"] < 0   # the review's case: ripple amplified near 18 MHz


def test_psr_min_reads_beyond_the_band():
    """Points of a sweep wider than 10 Hz to 100 MHz are read too."""
    f = 10 ** (0 + np.arange(181) / 20)          # 1 Hz to 1 GHz
    h = np.full(f.size, 10 ** (-40 / 20), dtype=complex)
    h[-1] = 2.0                                  # at 1 GHz
    got = psr_floor(f, h, np.ones(f.size, dtype=complex))
    assert got["psr_min_db"] == pytest.approx(-20 * math.log10(2.0))
    assert got["psr_min_hz"] == pytest.approx(1e9)


@pytest.mark.parametrize("fstart, fstop", [(10, 50e6), (20, 100e6), (1e3, 10e6)])
def test_sweep_short_of_the_band_fails(tmp_path, fstart, fstop):
    """A sweep that stops short of 100 MHz or starts above 10 Hz gives no figure at all."""
    folder = _psr_folder(tmp_path, fstart=fstart, fstop=fstop)
    assert_refused(measure("psr", folder, "--ib-design", IB_DESIGN), "ac.raw", "does not cover")


def test_psr_floor_function_refuses_short_sweep():
    f = 10 ** (1 + np.arange(121) / 20)          # 10 Hz to 10 MHz
    with pytest.raises(FigureError, match="does not cover"):
        psr_floor(f, np.full(f.size, 0.01 + 0j), np.ones(f.size, dtype=complex))
