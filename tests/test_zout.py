"""Output impedance from an ngspice AC run of an ideal network (tests/cases/rlc_zout.cir).

The network, r0 in series with a parallel tank rp, l, c, has |Zout| largest
at the tank's resonance, where it is r0 + rp; the deck puts the resonance on
a point of the sweep. Refusals: a sweep short of 10 Hz to 100 MHz, no
injected current, a dead operating point.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import assert_refused, measure, run_deck, write_raw
from sescap.measure import FigureError, zout_figures

IB_DESIGN = "5e-6"
F_PEAK = 10 ** 7.25


def expected_z(f, r0=0.05, rp=90.0, c=100e-12, f0=F_PEAK):
    l = 1 / ((2 * math.pi * f0) ** 2 * c)
    s = 2j * math.pi * f
    return abs(r0 + 1 / (1 / rp + 1 / (s * l) + s * c))


def _zout_folder(tmp_path, vop=1.2, ibop=5e-6, **params):
    run_deck("rlc_zout.cir", tmp_path, **params)
    run_deck("op_point.cir", tmp_path, vop=vop, ibop=ibop)
    return tmp_path


def test_zout_known_answer(tmp_path):
    result = measure("zout", _zout_folder(tmp_path), "--ib-design", IB_DESIGN)
    assert result.rc == 0, result
    got = result.figures
    assert set(got) == {"zout_peak_ohm", "zout_peak_hz", "zout_dc_ohm"}
    assert got["zout_peak_ohm"] == pytest.approx(90.05, abs=1e-4)
    assert got["zout_peak_hz"] == pytest.approx(F_PEAK, rel=1e-6)
    assert got["zout_dc_ohm"] == pytest.approx(expected_z(10.0), rel=1e-6)


def test_zout_peak_moves_with_the_tank(tmp_path):
    """Another tank, resonance at 10^6.5 Hz with rp = 40 Ohm."""
    f0 = 10 ** 6.5
    result = measure("zout", _zout_folder(tmp_path, rp=40, f0=f0), "--ib-design", IB_DESIGN)
    assert result.rc == 0, result
    assert result.figures["zout_peak_ohm"] == pytest.approx(40.05, abs=1e-4)
    assert result.figures["zout_peak_hz"] == pytest.approx(f0, rel=1e-6)


@pytest.mark.parametrize("fstart, fstop", [(10, 50e6), (100, 100e6)])
def test_zout_sweep_short_of_the_band_fails(tmp_path, fstart, fstop):
    """A peak beyond the sweep would go unseen: no figure."""
    folder = _zout_folder(tmp_path, fstart=fstart, fstop=fstop)
    assert_refused(measure("zout", folder, "--ib-design", IB_DESIGN), "ac.raw", "does not cover")


def test_zout_dead_operating_point_fails(tmp_path):
    """A dead regulator (vout 0, no bias current) gives no impedance figure."""
    folder = _zout_folder(tmp_path, vop=0, ibop=0)
    assert_refused(measure("zout", folder, "--ib-design", IB_DESIGN), "op.raw", "wrong operating point")


def test_zout_without_injected_current_fails(tmp_path):
    f = 10 ** (1 + np.arange(141) / 20)
    write_raw(tmp_path / "ac.raw", {"frequency": f.astype(complex), "v(vout)": np.full(f.size, 1e-3 + 0j),
                                    "i(iz)": np.zeros(f.size, dtype=complex)}, plotname="AC Analysis")
    run_deck("op_point.cir", tmp_path)
    result = measure("zout", tmp_path, "--ib-design", IB_DESIGN)
    assert_refused(result, "ac.raw", "injected current is zero")


def test_zout_missing_current_vector_fails(tmp_path):
    f = 10 ** (1 + np.arange(141) / 20)
    write_raw(tmp_path / "ac.raw", {"frequency": f.astype(complex), "v(vout)": np.full(f.size, 1e-3 + 0j)},
              plotname="AC Analysis")
    run_deck("op_point.cir", tmp_path)
    assert_refused(measure("zout", tmp_path, "--ib-design", IB_DESIGN), "ac.raw", "missing vector")


def test_zout_function_synthetic():
    """|vout / iz|, with iz not 1: the figure divides by the injected current."""
    f = 10 ** (1 + np.arange(141) / 20)
    x = f / F_PEAK
    z = 0.2 + 80 * (1j * x) / (1 - x ** 2 + 1j * x)          # peak 80.2 Ohm at F_PEAK
    got = zout_figures(f, z * 0.5, np.full(f.size, 0.5 + 0j))
    assert got["zout_peak_ohm"] == pytest.approx(80.2)
    assert got["zout_peak_hz"] == pytest.approx(F_PEAK)
    assert got["zout_dc_ohm"] == pytest.approx(abs(z[0]))
    with pytest.raises(FigureError, match="does not cover"):
        zout_figures(f[:-1], z[:-1], np.ones(f.size - 1, dtype=complex))
