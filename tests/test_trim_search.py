"""The trim search's post-processing (sescap/trim_search.py), without ngspice.

Each case builds the vectors that the search's deck writes (vout, the load, the code's
bits, done, the decoder's selected tap and count of low lines) from a made-up regulator
whose output at 2.5 mA is a straight line in the code, with its own successive
approximation written out here apart from the bench's. A known answer must come out,
the closer of the two held codes must be picked whichever side it lies on, and any
missing, garbled, unsettled or inconsistent input must fail.
"""

from __future__ import annotations

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw
from sescap import trim_search as ts

TM = ts.Timing()
DT = 50e-9
LOAD_SHIFT = {"25": 0.0, "0": 0.5e-3, "5": -0.3e-3}   # V: the made-up load regulation


def line(offset_codes: float, step: float = 1.25e-3):
    """vout at 2.5 mA against the code: 1.200 V at code -offset_codes."""
    return lambda code: 1.200 + step * (code + offset_codes)


def bisect(v25) -> tuple[list[int], int, int]:
    """The codes a 6-bit bisection applies from the reset code, the code found and its
    neighbour (written apart from the bench: tap index j = code + 32)."""
    j, bit, applied = 32, 32, []
    for _ in range(6):
        applied.append(j - 32)
        if v25(j - 32) > 1.200:
            j -= bit
        bit //= 2
        j += bit
    found = j - 32
    return applied, found, found + 1 if found < 31 else found - 1


def synthesise(v25, *, shift=LOAD_SHIFT, tau=0.4e-6, bump=5e-3) -> dict[str, np.ndarray]:
    """The deck's vectors for the made-up regulator: each code or load change starts a
    decaying bump of `bump` V with time constant `tau`."""
    applied, found, other = bisect(v25)
    t = np.arange(0.0, TM.t_stop() + 100e-9 + DT / 2, DT)
    # (start time, code, load name) of each piece of the schedule
    pieces = [(0.0, 0, "25")]
    for k, edge in enumerate(TM.edges()):
        nxt = applied[k + 1] if k + 1 < len(applied) else found
        pieces.append((edge + 10e-9, nxt, "25"))
    for name, which, t0, _ in TM.windows():
        if (name, which) == ("25", 0):
            continue                        # the code found holds on from the sixth edge
        code = found if which == 0 else other
        # vout answers a load edge 0.1 us after it starts; the neighbour is applied at t_nb
        start = TM.t_nb() if (name, which) == ("25", 1) else t0 - TM.t_edge + 0.1e-6
        pieces.append((start, code, name))
    vout = np.zeros_like(t)
    code_t = np.zeros_like(t)
    for k, (start, code, name) in enumerate(pieces):
        end = pieces[k + 1][0] if k + 1 < len(pieces) else t[-1] + DT
        sel = (t >= start) & (t < end)
        level = v25(code) + shift[name]
        vout[sel] = level + bump * np.exp(-(t[sel] - start) / tau)
        code_t[sel] = code
    load = np.interp(t, *zip(*[(float(a), float(b)) for a, b in
                               zip(TM.load_pwl().split()[0::2], TM.load_pwl().split()[1::2])]))
    data = {"time": t, "vout": vout, "isink": load}
    u = np.where(code_t < 0, code_t + 64, code_t).astype(int)
    for k in range(6):
        data[f"c{k}"] = ((u >> k) & 1).astype(float)
    data["done"] = (t > TM.t_done + 10e-9).astype(float)
    data["tap"] = code_t + 32
    data["cold"] = np.ones_like(t)
    return data


# --------------------------------------------------------------------------- known answers

def test_known_answer_neighbour_closer():
    # code -2 gives 1.200 - 0.875 mV, code -1 gives 1.200 + 0.375 mV: the bisection ends
    # at -2 (the highest code at or below 1.200 V) and its neighbour -1 is closer.
    fig = ts.analyse(synthesise(line(1.3)), TM)
    assert fig["code"] == -1
    assert fig["other_code"] == -2
    assert fig["vout_25_v"] == pytest.approx(1.200375, abs=2e-6)
    assert fig["vout_0_v"] == pytest.approx(1.200875, abs=2e-6)
    assert fig["vout_5_v"] == pytest.approx(1.200075, abs=2e-6)
    assert fig["vout_trimmed_mv"] == pytest.approx(0.875, abs=2e-3)
    assert fig["error_25_mv"] == pytest.approx(0.375, abs=2e-3)
    assert fig["step_found_mv"] == pytest.approx(1.25, abs=2e-3)
    assert fig["vout_reset_25_v"] == pytest.approx(1.200 + 1.25e-3 * 1.3, abs=2e-6)
    assert fig["bracketed"] == 1
    assert fig["sar_steps"] == 6


def test_known_answer_found_code_closer():
    # code -2 gives 1.200 - 0.375 mV, code -1 gives 1.200 + 0.875 mV: the code found wins.
    fig = ts.analyse(synthesise(line(1.7)), TM)
    assert fig["code"] == -2
    assert fig["other_code"] == -1
    assert fig["vout_25_v"] == pytest.approx(1.199625, abs=2e-6)
    assert fig["vout_trimmed_mv"] == pytest.approx(0.675, abs=2e-3)


@pytest.mark.parametrize("offset, code", [(-20.4, 20), (25.6, -26), (-30.6, 31), (31.6, -32)])
def test_codes_across_the_range(offset, code):
    assert ts.analyse(synthesise(line(offset)), TM)["code"] == code


def test_top_of_range_still_low_fails():
    # 1.200 V lies at code +40: every code's output is below it.
    with pytest.raises(ts.SearchError, match=r"code \+31.*still below"):
        ts.analyse(synthesise(line(-40.0)), TM)


def test_bottom_of_range_still_high_fails():
    # 1.200 V lies at code -40: every code's output is above it.
    with pytest.raises(ts.SearchError, match=r"code -32.*still above"):
        ts.analyse(synthesise(line(40.0)), TM)


# --------------------------------------------------------------------------- inconsistent runs

def test_both_codes_on_one_side_fail():
    # The neighbour's held output is moved below 1.200 V: the two codes no longer lie on
    # either side and neither is within 50 uV of it.
    data = synthesise(line(1.3))
    t0 = TM.t_nb()
    data["vout"] = np.where(data["time"] >= t0, data["vout"] - 0.6e-3, data["vout"])
    with pytest.raises(ts.SearchError, match="did not converge"):
        ts.analyse(data, TM)


def test_one_side_within_close_band_is_the_closest():
    # Both codes below 1.200 V, the neighbour 20 uV below: the closest code all the same.
    data = synthesise(line(1.3))
    t0 = TM.t_nb()
    data["vout"] = np.where(data["time"] >= t0, data["vout"] - 0.395e-3, data["vout"])
    fig = ts.analyse(data, TM)
    assert fig["code"] == -1
    assert fig["bracketed"] == 0
    assert fig["error_25_mv"] == pytest.approx(0.020, abs=2e-3)


def test_non_monotonic_pair_fails():
    data = synthesise(line(1.3))
    data["vout"] = np.where(data["time"] >= TM.t_nb(), data["vout"] - 2e-3, data["vout"])
    with pytest.raises(ts.SearchError, match="not monotonic"):
        ts.analyse(data, TM)


def test_decision_against_the_comparator_fails():
    # vout at the first edge (code 0 gives 1.200 + 1.625 mV, and the register cleared its
    # bit) is set 1 mV below 1.200 V: the decision contradicts the comparator's input.
    data = synthesise(line(1.3))
    e = TM.edges()[0]
    near = np.abs(data["time"] - e) < 30e-9
    assert np.count_nonzero(near) == 1
    data["vout"] = np.where(near, 1.199, data["vout"])
    with pytest.raises(ts.SearchError, match="search step 1"):
        ts.analyse(data, TM)


def test_wrong_code_bit_fails():
    data = synthesise(line(1.3))
    t0 = TM.windows()[1][2]
    data["c3"] = np.where(data["time"] >= t0, 1 - data["c3"], data["c3"])
    with pytest.raises(ts.SearchError, match="decoder selects tap"):
        ts.analyse(data, TM)


def test_decoder_selecting_another_tap_fails():
    data = synthesise(line(1.3))
    data["tap"] = np.where(data["time"] > TM.t_done + 1e-6, data["tap"] + 1, data["tap"])
    with pytest.raises(ts.SearchError, match="decoder selects tap"):
        ts.analyse(data, TM)


def test_two_lines_low_fails():
    data = synthesise(line(1.3))
    data["cold"] = np.where(data["time"] > TM.t_done + 1e-6, 2.0, data["cold"])
    with pytest.raises(ts.SearchError, match="select lines low"):
        ts.analyse(data, TM)


def test_half_level_bit_fails():
    data = synthesise(line(1.3))
    data["c0"] = np.where(data["time"] > TM.t_done + 1e-6, 0.5, data["c0"])
    with pytest.raises(ts.SearchError, match="not a logic level"):
        ts.analyse(data, TM)


def test_unsettled_window_fails():
    # No load settles ten times slower than the window allows.
    data = synthesise(line(1.3))
    _, _, t0, t1 = TM.windows()[1]
    sel = (data["time"] >= t0) & (data["time"] <= t1)
    data["vout"][sel] += 2e-3 * np.exp(-(data["time"][sel] - t0) / 10e-6)
    with pytest.raises(ts.SearchError, match="still moves|not quiet"):
        ts.analyse(data, TM)


def test_ringing_window_fails():
    data = synthesise(line(1.3))
    _, _, t0, t1 = TM.windows()[2]
    sel = (data["time"] >= t0) & (data["time"] <= t1)
    data["vout"][sel] += 0.2e-3 * np.sin(2 * np.pi * 2e6 * data["time"][sel])
    with pytest.raises(ts.SearchError, match="not quiet"):
        ts.analyse(data, TM)


def test_wrong_load_fails():
    data = synthesise(line(1.3))
    data["isink"] = data["isink"] * 1.01
    with pytest.raises(ts.SearchError, match="load reads"):
        ts.analyse(data, TM)


def test_short_run_fails():
    data = synthesise(line(1.3))
    keep = data["time"] < TM.t_stop() - 3e-6
    with pytest.raises(ts.SearchError, match="ends at"):
        ts.analyse({k: v[keep] for k, v in data.items()}, TM)


def test_not_done_fails():
    data = synthesise(line(1.3))
    data["done"] = np.zeros_like(data["done"])
    with pytest.raises(ts.SearchError, match="done"):
        ts.analyse(data, TM)


# --------------------------------------------------------------------------- missing and garbled input

@pytest.mark.parametrize("name", ["vout", "isink", "c5", "c0", "done", "tap", "cold", "time"])
def test_missing_vector_fails(name):
    data = synthesise(line(1.3))
    del data[name]
    with pytest.raises(ts.SearchError, match="no vector"):
        ts.analyse(data, TM)


def test_nan_fails():
    data = synthesise(line(1.3))
    data["vout"][100] = np.nan
    with pytest.raises(ts.SearchError, match="not finite"):
        ts.analyse(data, TM)


def test_raw_file_round_trip(tmp_path):
    data = synthesise(line(1.7))
    path = write_raw(tmp_path / "search.raw", data)
    assert ts.analyse(ts.load_raw(path), TM)["code"] == -2


def test_raw_file_missing_vector_fails(tmp_path):
    data = synthesise(line(1.7))
    del data["cold"]
    path = write_raw(tmp_path / "search.raw", data)
    with pytest.raises(ts.SearchError, match="missing vector"):
        ts.load_raw(path)


def test_raw_file_truncated_fails(tmp_path):
    path = write_raw(tmp_path / "search.raw", synthesise(line(1.7)))
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(ts.SearchError, match="truncated"):
        ts.load_raw(path)


def test_raw_file_garbled_header_fails(tmp_path):
    path = write_raw(tmp_path / "search.raw", synthesise(line(1.7)))
    data = path.read_bytes().replace(b"No. Points:", b"No. Pionts:", 1)
    path.write_bytes(data)
    with pytest.raises(ts.SearchError, match="garbled"):
        ts.load_raw(path)


def test_raw_file_absent_fails(tmp_path):
    with pytest.raises(ts.SearchError, match="no such file"):
        ts.load_raw(tmp_path / "search.raw")


# --------------------------------------------------------------------------- deck and command

def test_deck_is_one_transient_on_one_thread(tmp_path):
    deck = ts.deck_text(header=tmp_path / "h.spice", netlist=tmp_path / "c.spice", vdd=1.8,
                        timing=TM, title="t")
    lines = [ln.strip().lower() for ln in deck.splitlines()]
    assert sum(ln.startswith("tran ") for ln in lines) == 1
    assert not any(ln.startswith((".op", "op", ".ac", "ac ", ".dc", "dc ", ".tran")) for ln in lines)
    assert "set num_threads=1" in lines
    # a relative, lower-case path: ngspice lowercases sim_args
    assert 'sim_args=["./search.vvp"]' in deck
    assert sum(ln.startswith("bsel") for ln in lines) == 64
    save = next(ln for ln in lines if ln.startswith("save "))
    assert save.split()[1:] == [v.lower() for v in ts.VECTORS]


def test_schedule_is_ordered():
    edges = TM.edges()
    assert all(b - a == pytest.approx(TM.t_step) for a, b in zip(edges, edges[1:]))
    spans = TM.windows()
    assert [(n, w) for n, w, _, _ in spans] == [("25", 0), ("0", 0), ("5", 0), ("25", 1), ("0", 1), ("5", 1)]
    assert spans[0][2] == pytest.approx(edges[-1])
    for (_, _, _, a1), (_, _, b0, _) in zip(spans, spans[1:]):
        assert b0 == pytest.approx(a1 + TM.t_edge)
    assert spans[2][3] < TM.t_nb() < spans[3][2]
    pwl = [float(x) for x in TM.load_pwl().split()]
    times = pwl[0::2]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_command_outside_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    run = subprocess.run([sys.executable, "-m", "sescap.trim_search"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "not run by signoff" in run.stderr


# --------------------------------------------------------------------------- the register in Icarus

def _run_register_tb(tmp_path, wrapper_text: str) -> int:
    """Compile the register (wrapper_text) with the RTL decoder and the testbench
    tests/cases/tb_sescap_trim_search.v in Icarus; return its failure count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the register's testbench cannot run")
    wrapper = tmp_path / "sescap_trim_search.v"
    wrapper.write_text(wrapper_text)
    out = tmp_path / "tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-s", "tb_sescap_trim_search", "-o", str(out),
                           str(ROOT / "tests/cases/tb_sescap_trim_search.v"), str(wrapper),
                           str(ROOT / "rtl/sescap_trim.sv")],
                          capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0 and not comp.stdout.strip() and not comp.stderr.strip(), comp
    run = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run
    found = re.findall(r"^failures = (\d+)$", run.stdout, flags=re.M)
    assert len(found) == 1, run.stdout
    return int(found[0])


def test_register_bisects_every_threshold(tmp_path):
    assert _run_register_tb(tmp_path, (ROOT / "sim/sescap_trim_search.v").read_text()) == 0


def test_register_testbench_catches_an_inverted_decision(tmp_path):
    text = (ROOT / "sim/sescap_trim_search.v").read_text()
    good = "wire [5:0] kept = hi ? (tap & ~trial) : tap;"
    assert text.count(good) == 1
    bad = text.replace(good, "wire [5:0] kept = hi ? tap : (tap & ~trial);")
    assert _run_register_tb(tmp_path, bad) > 0
