"""The `trim_search` bench: the trim code that brings the output closest to 1.200 V
at 2.5 mA, found by bisection for one mismatch sample, and the output it then gives at
0, 2.5 and 5 mA.

A command bench of signoff (signoff/sescap.toml, bench `trim_search`). signoff runs it
once a corner and mismatch sample from the project's root, with

    SIGNOFF_HEADER   the corner's models (with the sample's mismatch), temperature,
                     seed, options and .param vdd
    SIGNOFF_NETLIST  the leaf cells as signed off
    SIGNOFF_DIR      this run's folder: the deck, its log and its raw file go there
    SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_SEED

One ngspice transient does the whole search, so that the sample's mismatch is the same
throughout (one process, one draw) and the decoder is simulated once (d_cosim serves one
analysis a process). The regulator's core (sescap_core of the top level) runs at
transistor level; the search's logic and the trim's decoder run in Icarus through
d_cosim, from build/dsim/sescap_trim_search.vvp (sim/sescap_trim_search.v: a
successive-approximation register and the decoder's routed gate netlist, the flow's
6_final.v). The run (times in `Timing`):

  start       the input ramps 0 -> vdd in 10 us from 1 us, the load is 2.5 mA, the code
              is the reset code 0; the output settles (30 us)
  search      six clock edges 5 us apart, one a bit from the top: at each, the register
              keeps its trial bit if vout is at or below 1.200 V (a comparator, read at
              the edge) and tries the next. A code change settles to 10 uV in 2.5 us at
              2.5 mA, then leaves a slow tail of a few microvolts (6 uV 5 us after the
              first, 20 mV step at ss_hot) that dies over some 20 us
  hold c      the code found (the highest code whose output was at or below 1.200 V), at
              2.5 mA (6 us), then 0 mA (26 us: no load settles slowest; with the
              release path's level term 30 to 35 uV were left to settle after 20 us in
              14 of the 30 samples at ss_hot, 20.5 uV after 26 us in the worst of them),
              then 5 mA (10 us: the recovery from the load edge's undershoot
              overshoots by a few microvolts at 3.5 us at the slow corners); load edges
              of 1 us
  hold c + 1  the neighbour on the other side of 1.200 V (c - 1 for c = +31), applied
              halfway through the load edge before its first window; the same windows

Settling, from this bench run again on the same sample with every step and window three
to six times longer (--t-first 60e-6 --t-step 30e-6 --t-w25 30e-6 --t-w0 80e-6
--t-w5 30e-6; 2026-12-24; the settling times above are from these runs): with this
schedule every held output read within 19 uV (a sixtieth of a step) of the long run's,
at ss_hot sample 23, where the slow tails add up; an earlier schedule (25 us of start, 6 us
at 5 mA) read within 16 uV at ss_hot, ss_cold and ff_cold (one sample each) and 10 uV at
tt without mismatch.

Each window is read as the time-weighted mean of vout over its last READ_S, which must be
quiet (0.1 mV peak-to-peak) and settled (settle_residual: within 30 uV of its final
value, a fortieth of a step; the figure settle_residual_uv; a tail much slower than the
window is beyond it, hence the comparison above). The one of the two codes whose 2.5 mA
reading is closer to 1.200 V is the result; its three readings are the figures. The code
is read from the register's own outputs (the bits that drove the decoder), and the
decoder's select lines are checked to select that code's tap alone. Where the two codes
lie almost equally far from 1.200 V, the pick rests on microvolts: at ss_hot sample 23
they lie 0.614 and 0.617 mV from it (long run), this schedule reads code -2 closer and
vout_trimmed_mv 1.348, the long run code -3 and 0.815; either is a closest code.

A decision taken while vout was still settling within a few microvolts of 1.200 V can
leave both held codes on one side of 1.200 V. The closer of them is then still the
closest code when it lies within CLOSE_V (50 uV, a twentieth of a step) of 1.200 V, as
every step is over 1.1 mV; the figure `bracketed` says 0 then. Otherwise the search did
not converge and the bench fails.

Figures:
    code                  the code found, -32 to +31 (the closer of the two)
    vout_25_v, vout_0_v, vout_5_v
                          the output with that code held, at 2.5, 0 and 5 mA (V)
    vout_trimmed_mv       the largest |vout - 1.200 V| at 0 and 5 mA (mV)
    error_25_mv           |vout - 1.200 V| at 2.5 mA (mV): at most half a step
    other_code, other_vout_25_v
                          the other code held, and its output at 2.5 mA
    step_found_mv         the output's step between the two codes at 2.5 mA (mV)
    vout_reset_25_v       the output at the reset code 0 before the search, 2.5 mA
    sar_steps             the register's decisions, each checked against vout at its edge
    bracketed             1 when the two codes lie on either side of 1.200 V at 2.5 mA
    settle_residual_uv    the largest settling residual of the six held readings (uV):
                          how far each may still be from its final value, extrapolated
                          from its last three 1 us means (settle_residual); at most 30
    sim_runs              ngspice runs for this sample (1)

Exits non-zero, with the reason on stderr and no figure printed, on a failed simulation,
a missing or garbled vector, a window that is not quiet, a decision of the register that
vout at its edge contradicts, a code read that the decoder's select lines do not match,
two codes that do not lie on either side of 1.200 V and neither within CLOSE_V of it (a
search that did not converge), or a code at the end of the range whose output is still
on the wrong side of 1.200 V.

Options (--t-first, --t-step, ...) change the schedule for settling studies: a run with
every window several times longer must read the same figures within a few microvolts.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "dsim" / "sescap_trim_search.vvp"
# The deck names the vvp by a link in the run's folder: ngspice lowercases the path in
# d_cosim's sim_args, and a path with capitals made a trial run wait for ever.
VVP_LINK = "search.vvp"
# What the vvp is compiled from (mk/flow.mk): a vvp older than either is stale.
VVP_SOURCES = (ROOT / "sim" / "sescap_trim_search.v",
               ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sescap_trim" / "base" / "6_final.v")

TARGET_V = 1.200            # V: the trimmed output's target
LOAD_SEARCH_A = 2.5e-3      # A: the load at which the code is found
LOADS_A = (2.5e-3, 0.0, 5e-3)   # A: the windows of each held code, in this order
WINDOW_NAMES = ("25", "0", "5")
BITS = 6
READ_S = 1e-6               # s: each window's reading, the mean over its last READ_S
QUIET_V = 0.1e-3            # V: vout's peak-to-peak in a reading, at most (a tenth of a step)
SETTLE_V = 30e-6            # V: a reading's settling residual (settle_residual), at most
SETTLE_RESET_V = 0.1e-3     # V: the same for the reset code's reading before the search
DECISION_GUARD_V = 20e-6    # V: an edge's vout closer than this to 1.200 V may go either way
CLOSE_V = 50e-6             # V: a held code this close to 1.200 V is the closest, bracketed or not
LOGIC_TOL = 0.05            # a bit's analog copy within this of 0 or 1
VECTORS = ["vout", "isink", "c5", "c4", "c3", "c2", "c1", "c0", "done", "tap", "cold"]


class SearchError(Exception):
    """A simulation, a vector or a search that failed: the bench exits non-zero."""


@dataclass(frozen=True)
class Timing:
    """The run's schedule (s). Edge k (1..6) of the register's clock is at
    t_first + (k - 1) t_step; the hold windows follow the sixth edge."""
    t_first: float = 30e-6      # first edge: the start settled at the reset code
    t_step: float = 5e-6        # a search step: the output settles after a trial code
    t_w25: float = 6e-6         # a held code at 2.5 mA (the code has just changed)
    t_w0: float = 26e-6         # at 0 mA (no load settles slowest)
    t_w5: float = 10e-6         # at 5 mA (a small overshoot after the undershoot's recovery)
    t_edge: float = 1e-6        # each load edge
    t_max: float = 100e-9       # the transient's largest time step

    @property
    def t_done(self) -> float:
        return self.t_first + (BITS - 1) * self.t_step

    def edges(self) -> list[float]:
        return [self.t_first + k * self.t_step for k in range(BITS)]

    def windows(self) -> list[tuple[str, int, float, float]]:
        """(load name, 0 for the code found or 1 for the other, start, end) of each hold
        window as the deck schedules them; a load edge of t_edge precedes each but the
        first."""
        out = []
        t = self.t_done
        for which in (0, 1):
            for name, length in zip(WINDOW_NAMES, (self.t_w25, self.t_w0, self.t_w5)):
                out.append((name, which, t, t + length))
                t += length + self.t_edge
        return out

    def t_nb(self) -> float:
        """When the neighbour is applied: halfway through the load edge before the
        second 2.5 mA window (apart from the load's own breakpoints: a code change on
        a breakpoint of the load drew a time reversal from the Icarus shim)."""
        return self.windows()[3][2] - self.t_edge / 2

    def t_stop(self) -> float:
        return self.windows()[-1][3]

    def load_pwl(self) -> str:
        """The load's PWL (A against s): 2.5 mA through the start and the search, then
        the windows' loads with an edge of t_edge before each change."""
        pts = [(0.0, LOAD_SEARCH_A)]
        level = LOAD_SEARCH_A
        for name, _, t0, t1 in self.windows():
            want = LOADS_A[WINDOW_NAMES.index(name)]
            if want != level:
                pts.append((t0 - self.t_edge, level))
                pts.append((t0, want))
                level = want
        return " ".join(f"{t:.9g} {i:.9g}" for t, i in pts)


# --------------------------------------------------------------------------- deck

def deck_text(*, header: Path, netlist: Path, vdd: float, timing: Timing, title: str,
              vvp: str = VVP_LINK) -> str:
    """The ngspice deck of one search: header, cells, the top level's core, the rail
    load, the register and decoder through d_cosim, one transient, one raw file."""
    tm = timing
    sel = [f"sel_n{j}" for j in range(64)]
    q = [f"q{j}" for j in range(63, -1, -1)]
    u = [f"u{j}" for j in range(63, -1, -1)]
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'sescap.spice'}",
        f".include {ROOT / 'benches' / 'rail.inc'}",
        "* the input ramps as in the dc bench; an ideal 1.0 V reference through 10 kOhm",
        f"Vin vin 0 PWL(0 0 1u 0 11u {vdd:.9g})",
        "Vr vr 0 1.0",
        "Rr vr vref 10k",
        "* en high from the chip's 1.2 V logic: the kit's sg13g2_inv_1 on a 1.2 V supply of its",
        "* own (benches/drivers.inc), called after Xdut so that the mismatch draws are as before",
        f".include {ROOT / 'benches' / 'drivers.inc'}",
        "Vdl vdl 0 1.2",
        f"Visink isink 0 PWL({tm.load_pwl()})",
        "Xdut vin vout vref 0 en " + " ".join(sel) + " sescap_core",
        "Xen en 0 vdl logic_inv",
        "* the comparator: high while vout is above 1.200 V (smooth, read at 0.5)",
        f"Bcmp cmp 0 V = 0.5 + 0.5 * tanh((v(vout) - {TARGET_V}) / 20u)",
        "* the register's clock (rising edges at t_first + k t_step), its reset and the",
        "* neighbour's select. rst rises after time 0 (a level present at time 0 reaches",
        "* the Verilog before its processes wait on it, and an edge there is lost) and",
        "* falls half a step before the first edge.",
        f"Vclk clk 0 PULSE(0 1 {tm.t_first - 5e-9:.9g} 10n 10n {tm.t_step / 2:.9g} {tm.t_step:.9g})",
        f"Vrst rst 0 PWL(0 0 10n 0 20n 1 {tm.t_first - tm.t_step / 2:.9g} 1 "
        f"{tm.t_first - tm.t_step / 2 + 10e-9:.9g} 0)",
        f"Vnb nb 0 PWL(0 0 {tm.t_nb():.9g} 0 {tm.t_nb() + 10e-9:.9g} 1)",
        "asearch_in [clk rst cmp nb] [dclk drst dhi dnb] search_in",
        "asearch [dclk drst dhi dnb] [d5 d4 d3 d2 d1 d0 ddone " + " ".join(q) + "] search",
        "asearch_out [d5 d4 d3 d2 d1 d0 ddone " + " ".join(q) + "] [c5 c4 c3 c2 c1 c0 done "
        + " ".join(u) + "] search_out",
        ".model search_in adc_bridge(in_low=0.5 in_high=0.5)",
        f'.model search d_cosim simulation="ivlng" sim_args=["./{vvp}"]',
        ".model search_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)",
        "* the select lines at the decoder's supply, the rail (as sescap_trim_dsim)",
    ]
    lines += [f"Bsel{j} sel_n{j} 0 V = v(u{j}) * v(vout)" for j in range(64)]
    lines += [
        "* the decoder's selected tap (the index of the low lines) and how many lines are low",
        "Btap tap 0 V = " + " + ".join(f"{j} * (1 - v(u{j}))" for j in range(1, 64)),
        "Bcold cold 0 V = " + " + ".join(f"(1 - v(u{j}))" for j in range(64)),
        ".control",
        "set num_threads=1",
        "save " + " ".join(VECTORS),
        f"tran 20n {tm.t_stop() + 100e-9:.9g} 0 {tm.t_max:.9g}",
        "write search.raw " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder: Path, deck: str) -> None:
    """Write search.sp in folder and run it; SearchError when ngspice fails or prints
    an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "search.sp").write_text(deck)
    link = folder / VVP_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    env = dict(os.environ, ROOT=str(ROOT))
    with open(folder / "search.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    out = (folder / "search.log").read_text(errors="replace")
    bad = [ln.strip() for ln in out.splitlines()
           if re.search(r"^\s*error\b|\berror:|fatal error|aborted|timestep too small|"
                        r"singular matrix|unable to find|undefined|cannot open|"
                        r"has already run", ln, re.I)]
    if proc.returncode != 0 or bad:
        raise SearchError(f"ngspice failed (exit {proc.returncode}): {bad[:3]}; "
                          f"see {folder / 'search.log'}")


def load_raw(path: Path) -> dict[str, np.ndarray]:
    """The search's vectors from its raw file; SearchError if any is missing or bad."""
    try:
        raw = read_raw(path, VECTORS, scale="time", min_points=100)
    except RawFileError as exc:
        raise SearchError(str(exc)) from None
    return {"time": np.asarray(raw["time"], dtype=float),
            **{v: np.asarray(raw[v], dtype=float) for v in VECTORS}}


# --------------------------------------------------------------------------- analysis

def _window(t: np.ndarray, y: np.ndarray, t0: float, t1: float, what: str):
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise SearchError(f"{what}: [{t0:.6g}, {t1:.6g}] s lies outside the run "
                          f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 5:
        raise SearchError(f"{what}: [{t0:.6g}, {t1:.6g}] s holds "
                          f"{np.count_nonzero(inside)} time points, at least 5 needed")
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def time_mean(t, y, t0, t1, what="window") -> float:
    tw, yw = _window(t, y, t0, t1, what)
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2 / (t1 - t0))


def read_code(data: dict, when: float, what: str) -> int:
    """The code held at `when`: the register's bits (two's complement), checked against
    the decoder's select lines (exactly one low, at tap = code + 32)."""
    t = data["time"]
    bits = []
    for k in range(BITS - 1, -1, -1):
        v = float(np.interp(when, t, data[f"c{k}"]))
        if abs(v) > LOGIC_TOL and abs(v - 1) > LOGIC_TOL:
            raise SearchError(f"{what}: code bit c{k} reads {v:.3g} at {when:.6g} s, not a logic level")
        bits.append(int(round(v)))
    value = int("".join(map(str, bits)), 2)
    code = value - 64 if bits[0] else value
    cold = float(np.interp(when, t, data["cold"]))
    tap = float(np.interp(when, t, data["tap"]))
    if abs(cold - 1) > LOGIC_TOL:
        raise SearchError(f"{what}: {cold:.3g} select lines low at {when:.6g} s, expected exactly one")
    if abs(tap - (code + 32)) > LOGIC_TOL:
        raise SearchError(f"{what}: the decoder selects tap {tap:.3g} at {when:.6g} s, "
                          f"the code {code} needs tap {code + 32}")
    return code


def settle_residual(m: list[float]) -> float:
    """How far a reading may still lie from its final value (V), from the means m of
    vout over three equal spans before it: their differences d1, d2 fall by r = d2/d1
    on a decaying exponential, which still has d2 r / (1 - r) to go (Aitken's
    extrapolation). r is taken as at most 0.9 (a tail ten spans long); a turn (r <= 0)
    counts |d2|."""
    d1, d2 = m[1] - m[0], m[2] - m[1]
    if d1 == 0.0 or d2 / d1 <= 0:
        return abs(d2)
    r = min(d2 / d1, 0.9)
    return abs(d2) * r / (1 - r)


def read_window(data: dict, t1: float, what: str, settle_v: float = SETTLE_V) -> tuple[float, float]:
    """The mean of vout over [t1 - READ_S, t1] and its settling residual; SearchError
    unless vout is quiet there and the residual is within settle_v."""
    t, v = data["time"], data["vout"]
    tw, yw = _window(t, v, t1 - READ_S, t1, what)
    pp = float(np.max(yw) - np.min(yw))
    if pp > QUIET_V:
        raise SearchError(f"{what}: vout is not quiet before {t1:.6g} s: {pp * 1e3:.3g} mV "
                          f"peak-to-peak over {READ_S * 1e6:.3g} us, limit {QUIET_V * 1e3:.3g} mV")
    m = [time_mean(t, v, t1 - (3 - k) * READ_S, t1 - (2 - k) * READ_S, what) for k in range(3)]
    residual = settle_residual(m)
    if residual > settle_v:
        raise SearchError(f"{what}: vout still moves before {t1:.6g} s: the last three "
                          f"{READ_S * 1e6:.3g} us means {m[0]:.7f}, {m[1]:.7f}, {m[2]:.7f} V leave "
                          f"{residual * 1e3:.3g} mV to settle, limit {settle_v * 1e3:.3g} mV")
    return m[2], residual


def analyse(data: dict, timing: Timing) -> dict[str, float]:
    """The figures of one search from its vectors (time, vout, isink, c5..c0, done, tap,
    cold) and its schedule. SearchError on anything that fails."""
    for name in ["time"] + VECTORS:
        if name not in data:
            raise SearchError(f"no vector '{name}'")
        arr = np.asarray(data[name], dtype=float)
        if arr.shape != np.asarray(data["time"]).shape:
            raise SearchError(f"vector '{name}' has {arr.size} values, time has {np.asarray(data['time']).size}")
        if not np.all(np.isfinite(arr)):
            raise SearchError(f"vector '{name}' has a value that is not finite")
    data = {k: np.asarray(v, dtype=float) for k, v in data.items()}
    t = data["time"]
    if np.any(np.diff(t) <= 0):
        raise SearchError("time is not strictly increasing")
    if t[-1] < timing.t_stop() * (1 - 1e-9):
        raise SearchError(f"the run ends at {t[-1]:.6g} s, before its last window ({timing.t_stop():.6g} s)")

    # The search: each edge's decision against vout at the edge.
    fig: dict[str, float] = {}
    edges = timing.edges()
    guard = min(50e-9, timing.t_step / 100)
    first = read_code(data, edges[0] - guard, "before the first edge")
    if first != 0:
        raise SearchError(f"the search starts from code {first}, not the reset code 0")
    fig["vout_reset_25_v"], _ = read_window(data, edges[0] - guard, "reset code 0 at 2.5 mA",
                                            SETTLE_RESET_V)
    if float(np.interp(edges[0] - guard, t, data["done"])) > LOGIC_TOL:
        raise SearchError("the register reads done before its first edge")
    tap = 32                     # the register's trial index (code + 32)
    trial = 32
    for k, edge in enumerate(edges):
        before = read_code(data, edge - guard, f"search step {k + 1}")
        if before + 32 != tap:
            raise SearchError(f"search step {k + 1}: code {before} applied, the bisection expects {tap - 32}")
        level = float(np.interp(edge, t, data["vout"]))
        after_t = edge + (timing.t_step if k < BITS - 1 else timing.t_w25) / 2
        after = read_code(data, min(after_t, timing.t_stop()), f"after search step {k + 1}") + 32
        kept = tap if after & trial else tap & ~trial   # what the register decided
        high = level > TARGET_V
        if abs(level - TARGET_V) > DECISION_GUARD_V and (kept != tap) != high:
            raise SearchError(f"search step {k + 1}: vout {level:.6f} V at code {before}, yet the "
                              f"register {'kept' if kept == tap else 'cleared'} its trial bit")
        tap = kept
        if trial > 1:
            trial >>= 1
            tap |= trial
        if after != tap:
            raise SearchError(f"search step {k + 1}: code {after - 32} follows, the bisection expects {tap - 32}")
    fig["sar_steps"] = float(BITS)
    found = tap - 32
    if float(np.interp(timing.t_done + timing.t_w25 / 2, t, data["done"])) < 1 - LOGIC_TOL:
        raise SearchError("the register does not read done after its sixth edge")

    # The two held codes, each at 2.5, 0 and 5 mA.
    readings: dict[int, dict[str, float]] = {0: {}, 1: {}}
    worst_residual = 0.0
    codes: dict[int, int] = {}
    for name, which, t0, t1 in timing.windows():
        what = f"{'found' if which == 0 else 'other'} code at {name} mA"
        code = read_code(data, t0 + 0.1 * (t1 - t0), what)
        if read_code(data, t1, what) != code:
            raise SearchError(f"{what}: the code changes inside its window")
        if which in codes and codes[which] != code:
            raise SearchError(f"{what}: code {code}, its other windows held {codes[which]}")
        codes[which] = code
        load = time_mean(t, data["isink"], t1 - READ_S, t1, what)
        want = LOADS_A[WINDOW_NAMES.index(name)]
        if abs(load - want) > 1e-6:
            raise SearchError(f"{what}: the load reads {load * 1e3:.4g} mA, expected {want * 1e3:.4g} mA")
        readings[which][name], residual = read_window(data, t1, what)
        worst_residual = max(worst_residual, residual)
    if codes[0] != found:
        raise SearchError(f"the held code {codes[0]} is not the code found, {found}")
    want_other = found + 1 if found < 31 else found - 1
    if codes[1] != want_other:
        raise SearchError(f"the other code {codes[1]} is not the neighbour {want_other} of {found}")

    # The two codes must lie on either side of 1.200 V at 2.5 mA.
    low_code, high_code = sorted(codes.values())
    by_code = {codes[w]: readings[w] for w in (0, 1)}
    v_low, v_high = by_code[low_code]["25"], by_code[high_code]["25"]
    if v_high <= v_low:
        raise SearchError(f"the output falls from code {low_code} ({v_low:.6f} V) to "
                          f"{high_code} ({v_high:.6f} V) at 2.5 mA: not monotonic")
    bracketed = v_low <= TARGET_V <= v_high
    nearest = min(abs(v_low - TARGET_V), abs(v_high - TARGET_V))
    if not bracketed and nearest > CLOSE_V:
        if high_code == 31 and v_high < TARGET_V:
            raise SearchError(f"code +31, the top of the range, gives {v_high:.6f} V at 2.5 mA, "
                              f"still below {TARGET_V} V: out of range")
        if low_code == -32 and v_low > TARGET_V:
            raise SearchError(f"code -32, the bottom of the range, gives {v_low:.6f} V at 2.5 mA, "
                              f"still above {TARGET_V} V: out of range")
        raise SearchError(f"the search did not converge: codes {low_code} and {high_code} give "
                          f"{v_low:.6f} and {v_high:.6f} V at 2.5 mA, not either side of {TARGET_V} V")

    best = min((0, 1), key=lambda w: (abs(readings[w]["25"] - TARGET_V), codes[w]))
    other = 1 - best
    r = readings[best]
    fig.update({
        "code": float(codes[best]),
        "vout_25_v": r["25"],
        "vout_0_v": r["0"],
        "vout_5_v": r["5"],
        "vout_trimmed_mv": max(abs(r["0"] - TARGET_V), abs(r["5"] - TARGET_V)) * 1e3,
        "error_25_mv": abs(r["25"] - TARGET_V) * 1e3,
        "other_code": float(codes[other]),
        "other_vout_25_v": readings[other]["25"],
        "step_found_mv": (v_high - v_low) * 1e3,
        "bracketed": 1.0 if bracketed else 0.0,
        "settle_residual_uv": worst_residual * 1e6,
    })
    return fig


# --------------------------------------------------------------------------- main

def _env() -> dict:
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SearchError(f"not run by signoff: {', '.join(missing)} not set")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for p in (header, netlist, VVP, *VVP_SOURCES):
        if not p.is_file():
            raise SearchError(f"{p} does not exist" + (" (make netlist builds it)" if p == VVP else ""))
    stale = [p for p in VVP_SOURCES if p.stat().st_mtime > VVP.stat().st_mtime]
    if stale:
        raise SearchError(f"{VVP} is older than {', '.join(str(p) for p in stale)} (make netlist rebuilds it)")
    return {"header": header, "netlist": netlist, "workdir": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"], "seed": os.environ.get("SIGNOFF_SEED", ""),
            "vdd": float(os.environ["SIGNOFF_VDD"])}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sescap.trim_search", description=__doc__.split("\n")[0])
    defaults = Timing()
    for key in ("t_first", "t_step", "t_w25", "t_w0", "t_w5", "t_edge", "t_max"):
        ap.add_argument("--" + key.replace("_", "-"), type=float, default=getattr(defaults, key),
                        help=f"s (default {getattr(defaults, key):.3g})")
    args = ap.parse_args(argv)
    timing = Timing(**{k: getattr(args, k) for k in ("t_first", "t_step", "t_w25", "t_w0",
                                                      "t_w5", "t_edge", "t_max")})
    start = time.monotonic()
    try:
        env = _env()
        sample = f"sample seed {env['seed']}" if env["seed"] else "no mismatch"
        deck = deck_text(header=env["header"], netlist=env["netlist"], vdd=env["vdd"],
                         timing=timing,
                         title=f"trim_search: bisection of the trim code at {env['corner']}, {sample}")
        run_ngspice(env["workdir"], deck)
        figures = analyse(load_raw(env["workdir"] / "search.raw"), timing)
    except SearchError as exc:
        print(f"trim_search: {exc}", file=sys.stderr)
        return 1
    figures["sim_runs"] = 1.0
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"trim_search: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    print(f"trim_search: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
