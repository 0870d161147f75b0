#!/usr/bin/env python3
"""Draw the curves of the Sescap datasheet from a sign-off run.

    build/venv/bin/python tools/datasheet_plots.py [--run build/signoff/sescap] [--out docs]

Run from anywhere; paths are taken from the project's root. It reads the run
folder that `signoff run signoff/sescap.toml` leaves (default
build/signoff/sescap):

- report.json: the run's verdict (required) and date;
- spec/<bench>/<corner>[_iload_<x>][_sample_<n>]/: each run's deck run.sp
  (corner header, source waveforms, which cells are extracted, in cells.spice),
  post.log (the figures its post step printed) and the raw files the bench
  writes: load_step tran.raw, loop tian_v.raw and tian_i.raw, psr ac.raw,
  line tran.raw, startup tran.raw, dc post.log (vout of each mismatch sample);
- spec/values.csv: the mean -/+ 3 sigma that the vout row judges;
- spec/model/tt/noise_density.csv: the model bench's noise densities
  (header f_hz,model_nv_rthz,regulator_nv_rthz);
- spec/model/<corner>/: the model bench's undershoot_model.csv, command.log
  (its figures) and load_step/tran.raw (the transistors' step);
- signoff/sescap.limits.toml: the corners and the limits drawn on the curves.

The zout bench has no row, so the full run does not run it: this script runs
`signoff sim signoff/sescap.toml zout --corner tt --at iload=50e-6,5e-3` once
and reads build/signoff/sescap.sim.zout/spec/zout/.

It writes thirteen PNGs to the output folder (default docs): load-step,
loop-gain, psr, zout, line, startup, vout-spread, noise, model-undershoot, short
(ilim_short's runs), enable (enable's runs at tt), en-sweep (en_sweep's runs and
en_ramp's 100 us ramps with en at 0.3 V) and trim (trim_scan's runs, and
the samples of trim_search against dc's). They are
generated files: each carries a footnote naming this script and the run it
was drawn from, and is remade by running this script, never edited.

A missing run folder, raw file, vector or post-step figure, or a report with
no verdict, stops that curve with a message; the script draws every curve it
can and then exits 1, naming each curve it could not draw (the noise curve
until the model bench writes its file). Exit 0 only when all thirteen are drawn.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sescap.measure import (STARTUP_BAND, STARTUP_FINAL_WINDOW, FigureError,  # noqa: E402
                            loop_figures, loop_phase_deg, psr_db, tian_loop_gain, tian_runs_check,
                            time_mean)
from sescap.raw import RawFileError, read_raw  # noqa: E402

SCRIPT = "tools/datasheet_plots.py"
CONFIG = "signoff/sescap.toml"
LIMITS = ROOT / "signoff" / "sescap.limits.toml"
ZOUT_LOADS = "iload=50e-6,5e-3"
ZOUT_COMMAND = ["signoff", "sim", CONFIG, "zout", "--corner", "tt", "--at", ZOUT_LOADS]
ZOUT_DIR = ROOT / "build" / "signoff" / "sescap.sim.zout" / "spec" / "zout"
PSR_FREQ_HZ = 10e3          # the psr row's frequency (the bench's post step reads 10 kHz)
NOISE_BAND_HZ = (100.0, 100e3)   # the noise row's band
FIG_SIZE, DPI = (8.0, 5.0), 100  # 800 x 500 px
FOOT_PT = 6.5                    # footnote size, shrunk to 5 pt at least to fit one line


class PlotError(Exception):
    """A curve that cannot be drawn: a file, vector or figure is missing or wrong."""


# --------------------------------------------------------------------------
# Reading the run


def report(run: Path) -> dict:
    """Verdict and date of the run's report.json; PlotError if the file or its verdict is missing.

    report.json carries no date of its own: the date is the file's
    modification time (UTC), written when the run ended.
    """
    path = run / "report.json"
    if not path.is_file():
        raise PlotError(f"{path}: no such file (not a finished signoff run)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise PlotError(f"{path}: not JSON ({exc})") from None
    verdict = data.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise PlotError(f"{path}: no verdict (an unfinished or broken run)")
    date = data.get("date")
    if not date:
        date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    return {"verdict": verdict, "date": str(date), "report": data}


def folder(path: Path) -> Path:
    if not path.is_dir():
        raise PlotError(f"{path}: no such run folder")
    return path


def log_figures(path: Path, who: str, notes: str | None = None) -> dict[str, float]:
    """The figures in a log of 'name = number' lines (blank lines allowed, and lines that
    start with `notes`, a command's own messages, where given; nothing else)."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file (the {who} did not run)")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or (notes and line.startswith(notes)):
            continue
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            figures[m.group(1)] = float(m.group(2))
        except (AttributeError, ValueError):
            raise PlotError(f"{path}: line {number} is not 'name = number': {line.strip()[:60]}") from None
    return figures


def post_figures(run_dir: Path) -> dict[str, float]:
    """The figures that the post step printed, from post.log."""
    return log_figures(run_dir / "post.log", "post step")


def command_figures(run_dir: Path) -> dict[str, float]:
    """The model bench's figures, from its command.log; its undershoot figures must be there."""
    path = run_dir / "command.log"
    figures = log_figures(path, "command")
    missing = [n for n in ("undershoot_mv", "undershoot_tran_mv", "undershoot_error_pct")
               if n not in figures]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)} (the bench failed)")
    return figures


def post_figure(run_dir: Path, name: str) -> float:
    figures = post_figures(run_dir)
    if name not in figures:
        raise PlotError(f"{run_dir / 'post.log'}: no figure {name} (the post step failed)")
    return figures[name]


def deck(run_dir: Path) -> str:
    path = run_dir / "run.sp"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path.read_text()


def corner_label(run_dir: Path, corner: str) -> str:
    """'ss_hot (1.5 V, 85 °C)', from the corner's name and the deck's first line."""
    m = re.match(r"\* run at [^,]+, ([-\d.]+) V, ([-\d.]+) C", deck(run_dir))
    if not m:
        raise PlotError(f"{run_dir / 'run.sp'}: no '* run at PROCESS, V, C' header")
    return f"{corner} ({m.group(1)} V, {m.group(2)} °C)"


def netlist_views(run_dirs: list[Path]) -> str:
    """Which cells were simulated extracted and which from their schematic, from cells.spice.

    The runs of one curve must agree; PlotError otherwise.
    """
    seen = None
    for run_dir in run_dirs:
        path = run_dir / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        extracted, schematic = [], []
        for line in path.read_text().splitlines():
            m = re.fullmatch(r"\* (\w+)(, extracted by \w+)?", line.strip())
            if m:
                (extracted if m.group(2) else schematic).append(m.group(1))
        if not extracted and not schematic:
            raise PlotError(f"{path}: names no cell")
        # Leaf names without the common prefix sescap_, so that seven of them fit the footnote.
        def short(cells):
            return ", ".join(c.removeprefix("sescap_") for c in cells)
        views = []
        if extracted:
            views.append("extracted: " + short(extracted))
        if schematic:
            views.append("schematic: " + short(schematic))
        text = "; ".join(views)
        if seen is not None and text != seen:
            raise PlotError(f"{path}: cells '{text}' differ from the curve's other runs ('{seen}')")
        seen = text
    return seen


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(token: str, where: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", token.strip().lower())
    if not m:
        raise PlotError(f"{where}: '{token}' is not a number")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def deck_pwl(run_dir: Path, source: str) -> tuple[np.ndarray, np.ndarray]:
    """The PWL points of one source of the deck, {vdd} resolved from its .param lines.

    The benches write the node voltages but not every source: the load
    current of load_step and the input of startup are drawn from the deck.
    """
    text = deck(run_dir)
    where = f"{run_dir / 'run.sp'}, {source}"
    lines = [ln for ln in text.splitlines() if ln.split()[:1] and ln.split()[0].lower() == source.lower()]
    if len(lines) != 1:
        raise PlotError(f"{where}: {len(lines)} lines define the source, expected one")
    m = re.search(r"pwl\s*\(([^)]*)\)", lines[0], re.IGNORECASE)
    if not m:
        raise PlotError(f"{where}: not a PWL source: {lines[0].strip()}")
    body = m.group(1)
    if "{vdd}" in body:
        values = set(re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE))
        if len(values) != 1:
            raise PlotError(f"{where}: the deck sets vdd {len(values)} different ways, expected one")
        body = body.replace("{vdd}", values.pop())
    tokens = body.replace(",", " ").split()
    if len(tokens) < 4 or len(tokens) % 2:
        raise PlotError(f"{where}: PWL with {len(tokens)} values, expected time-value pairs")
    nums = np.array([spice_number(tok, where) for tok in tokens])
    return nums[0::2], nums[1::2]


def tran(run_dir: Path, vectors: list[str]):
    raw = read_raw(run_dir / "tran.raw", vectors, scale="time", min_points=20)
    return raw["time"], [np.real(raw[v]) for v in vectors]


def ac(path: Path, vectors: list[str]):
    raw = read_raw(path, vectors, scale="frequency", min_points=10)
    if not raw.is_complex:
        raise PlotError(f"{path}: real data in an AC file, complex values expected")
    return np.real(raw["frequency"]), [raw[v] for v in vectors]


def runs_of(bench_dir: Path, pattern: str) -> dict[str, Path]:
    """Run folders of a bench whose names match pattern (group 'corner'), keyed by corner."""
    found = {}
    for path in sorted(folder(bench_dir).iterdir()):
        m = re.fullmatch(pattern, path.name)
        if m and path.is_dir():
            found[m.group("corner")] = path
    if not found:
        raise PlotError(f"{bench_dir}: no run folder matches {pattern}")
    return found


def limits() -> dict:
    """Corners and [[spec]] rows of the locked limits file and of the project's configuration."""
    data = tomllib.loads(LIMITS.read_text())
    own = tomllib.loads((ROOT / CONFIG).read_text())
    return {"corners": [c["name"] for c in data["corner"]],
            "spec": {row["name"]: row for row in data["spec"] + own.get("spec", [])}}


def row_status(info: dict, name: str) -> str:
    """A row's status in the run's report ('pass', 'fail', ...)."""
    for item in info["report"].get("checks", {}).get("spec", {}).get("items", []):
        if item.get("name") == name and item.get("status"):
            return item["status"]
    raise PlotError(f"report.json: no status for the row {name}")


def need_corners(found: dict[str, Path], corners: list[str], what: str) -> None:
    missing = [c for c in corners if c not in found]
    if missing:
        raise PlotError(f"{what}: no run at {', '.join(missing)}")


def tt_and_worst(bench_dir: Path, pattern: str, what: str, figure: str):
    """A bench's runs by corner, one post-step figure of each, the corner where it is
    largest, and the corners to draw (tt, and that corner if it is another)."""
    runs = runs_of(bench_dir, pattern)
    need_corners(runs, ["tt"], what)
    values = {c: post_figure(d, figure) for c, d in runs.items()}
    worst = max(values, key=values.get)
    return runs, values, worst, ["tt"] + ([worst] if worst != "tt" else [])


def load_label(amps: float) -> str:
    if amps == 0:
        return "0 A"
    if amps < 1e-3:
        return f"{amps * 1e6:g} µA"
    return f"{amps * 1e3:g} mA"


def finish(fig, out: Path, foot: str) -> Path:
    """Add the one-line footnote, in the largest size from 6.5 pt down to 5 pt that fits, and save."""
    size = FOOT_PT
    while True:
        text = fig.text(0.008, 0.006, foot, fontsize=size, color="0.45", ha="left", va="bottom")
        fig.canvas.draw()
        if text.get_window_extent().x1 <= fig.bbox.x1 - 3:
            break
        text.remove()
        size -= 0.25
        if size < 5:
            raise PlotError(f"{out.name}: the footnote does not fit on one line: {foot}")
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return out


def run_foot(info: dict, views: str | None, extra: str = "") -> str:
    text = (f"generated by {SCRIPT} from signoff run {CONFIG}, {info['date']} "
            f"(verdict {info['verdict']})")
    if extra:
        text += f", {extra}"
    if views:
        text += f"; {views}"
    return text


# --------------------------------------------------------------------------
# The curves, one function each


def plot_load_step(run: Path, info: dict, out: Path) -> Path:
    """vout through 50 uA -> 5 mA -> 50 uA at tt and the corner of the largest undershoot."""
    runs, under, worst, shown = tt_and_worst(run / "spec" / "load_step", r"(?P<corner>[a-z]+(?:_[a-z]+)?)",
                                             "load_step", "undershoot_mv")
    data = {}
    for c in shown:
        t, (v,) = tran(runs[c], ["vout"])
        data[c] = (t, v, corner_label(runs[c], c), post_figure(runs[c], "overshoot_mv"))
    tp, ip = deck_pwl(runs["tt"], "Visink")
    edges = [(tp[k], tp[k + 1]) for k in range(len(tp) - 1) if ip[k] != ip[k + 1]]
    if len(edges) != 2:
        raise PlotError(f"{runs['tt'] / 'run.sp'}: the load PWL has {len(edges)} edges, expected two")

    fig = plt.figure(figsize=FIG_SIZE)
    outer = fig.add_gridspec(1, 2, width_ratios=[2.2, 1], left=0.09, right=0.98, top=0.93, bottom=0.13,
                             wspace=0.28)
    left = outer[0].subgridspec(2, 1, height_ratios=[2.2, 1], hspace=0.08)
    right = outer[1].subgridspec(2, 1, hspace=0.45)
    ax_v = fig.add_subplot(left[0])
    ax_i = fig.add_subplot(left[1], sharex=ax_v)
    zooms = [fig.add_subplot(right[0]), fig.add_subplot(right[1])]
    colours = {"tt": "C0", worst: "C3"}
    for c in shown:
        t, v, label, over = data[c]
        note = f"{label}{', largest undershoot' if c == worst else ''}\n"
        note += f"undershoot {under[c]:.0f} mV, overshoot {over:.0f} mV"
        ax_v.plot(t * 1e6, v, color=colours[c], lw=1.0, label=note)
        for ax in zooms:
            ax.plot(t * 1e6, v, color=colours[c], lw=1.0)
    t_end = data["tt"][0][-1]
    ax_i.plot(np.append(tp, t_end) * 1e6, np.append(ip, ip[-1]) * 1e3, color="0.2", lw=1.0)
    ax_v.set_ylabel("vout (V)")
    ax_v.set_title("Load step 50 µA → 5 mA → 50 µA, 500 ns edges, 100 pF rail", fontsize=10)
    ax_v.legend(fontsize=7, loc="upper left")
    ax_i.set_ylabel("load, deck PWL (mA)", fontsize=9)
    ax_i.set_ylim(-0.3, ip.max() * 1e3 * 1.15)
    ax_i.set_xlabel("time (µs)")
    ax_i.set_xlim(tp[0] * 1e6, data["tt"][0][-1] * 1e6)
    plt.setp(ax_v.get_xticklabels(), visible=False)
    for ax, (t0, t1), name in zip(zooms, edges, ["load rises", "load falls"]):
        ax.set_xlim((t0 - 0.25e-6) * 1e6, (t1 + 1e-6) * 1e6)
        lo = min(np.min(d[1][(d[0] >= t0 - 0.25e-6) & (d[0] <= t1 + 1e-6)]) for d in data.values())
        hi = max(np.max(d[1][(d[0] >= t0 - 0.25e-6) & (d[0] <= t1 + 1e-6)]) for d in data.values())
        pad = 0.08 * (hi - lo)
        ax.set_ylim(lo - pad, hi + pad)
        ax.axvspan(t0 * 1e6, t1 * 1e6, color="0.9", lw=0)
        ax.set_title(f"{name}: edge and 1 µs after", fontsize=8)
        ax.set_xlabel("time (µs)", fontsize=8)
        ax.set_ylabel("vout (V)", fontsize=8)
        ax.tick_params(labelsize=7)
    for ax in [ax_v, ax_i] + zooms:
        ax.grid(True, lw=0.4, alpha=0.6)
        ax.ticklabel_format(axis="y", useOffset=False)
    views = netlist_views([runs[c] for c in shown])
    return finish(fig, out, run_foot(info, views, "load_step bench"))


def plot_loop_gain(run: Path, info: dict, out: Path) -> Path:
    """Loop gain at tt, 0, 50 uA and 5 mA, by Tian's method at the pass-gate probe."""
    bench = run / "spec" / "loop"
    pm_min = limits()["spec"]["pm"]["min"]
    fig, (ax_m, ax_p) = plt.subplots(2, 1, sharex=True, figsize=FIG_SIZE,
                                     gridspec_kw=dict(left=0.09, right=0.98, top=0.93, bottom=0.13,
                                                      hspace=0.08))
    dirs = []
    for k, (name, amps) in enumerate([("0.0", 0.0), ("5e-05", 50e-6), ("0.005", 5e-3)]):
        d = folder(bench / f"tt_iload_{name}")
        dirs.append(d)
        f, (vx1, vy1, ix1) = ac(d / "tian_v.raw", ["vx", "vy", "ix"])
        f2, (vx2, vy2, ix2) = ac(d / "tian_i.raw", ["vx", "vy", "ix"])
        if f.shape != f2.shape or not np.allclose(f, f2, rtol=1e-9, atol=0):
            raise PlotError(f"{d}: tian_v.raw and tian_i.raw are not on the same frequencies")
        try:
            tian_runs_check(vx1, vy1, vx2, vy2)
            t = tian_loop_gain(vy1, ix1, vy2, ix2)
            figs = loop_figures(f, t)
        except FigureError as exc:
            raise PlotError(f"{d}: {exc}") from None
        printed = post_figure(d, "pm_deg")
        if abs(printed - figs["pm_deg"]) > 0.01:
            raise PlotError(f"{d}: the raw files give PM {figs['pm_deg']:.4g} deg, post.log printed "
                            f"{printed:.4g} deg (files changed after the run)")
        db, ph = 20 * np.log10(np.abs(t)), loop_phase_deg(t)
        label = (f"{load_label(amps)}: PM {figs['pm_deg']:.1f}°, fc {figs['fc_hz'] / 1e3:.0f} kHz, "
                 f"DC {figs['dc_gain_db']:.0f} dB")
        ax_m.semilogx(f, db, color=f"C{k}", lw=1.1, label=label)
        ax_p.semilogx(f, ph, color=f"C{k}", lw=1.1, label=load_label(amps))
        ax_m.plot(figs["fc_hz"], 0, "o", color=f"C{k}", ms=4)
        ax_p.plot(figs["fc_hz"], figs["pm_deg"] - 180, "o", color=f"C{k}", ms=4)
    ax_m.axhline(0, color="0.3", lw=0.7)
    ax_p.axhline(pm_min - 180, color="C3", lw=0.8, ls="--", label=f"PM limit {pm_min:g}° (phase {pm_min - 180:g}°)")
    ax_m.set_ylabel("|T| (dB)")
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_xlabel("frequency (Hz)")
    ax_m.set_title("Loop gain at tt (1.8 V, 27 °C), 100 pF rail; dots: crossover", fontsize=10)
    ax_m.legend(fontsize=7, loc="lower left")
    ax_p.legend(fontsize=7, loc="lower left")
    for ax in (ax_m, ax_p):
        ax.grid(True, which="both", lw=0.4, alpha=0.6)
    ax_p.set_xlim(f[0], f[-1])
    low = 90 * np.floor(ax_p.get_ylim()[0] / 90)
    ax_p.set_yticks(np.arange(low, 1, 90))
    return finish(fig, out, run_foot(info, netlist_views(dirs), "loop bench"))


def plot_psr(run: Path, info: dict, out: Path) -> Path:
    """Supply rejection at 5 mA, every corner."""
    lim = limits()
    runs = runs_of(run / "spec" / "psr", r"(?P<corner>\w+?)_iload_0\.005")
    need_corners(runs, lim["corners"], "psr at 5 mA")
    fig, ax = plt.subplots(figsize=FIG_SIZE, gridspec_kw=dict(left=0.09, right=0.98, top=0.93, bottom=0.13))
    for k, c in enumerate(lim["corners"]):
        d = runs[c]
        f, (vout, vin) = ac(d / "ac.raw", ["vout", "vin"])
        try:
            at = psr_db(f, vout, vin, PSR_FREQ_HZ)
        except FigureError as exc:
            raise PlotError(f"{d}: {exc}") from None
        if abs(at - post_figure(d, "psr_db")) > 0.01:
            raise PlotError(f"{d}: ac.raw gives {at:.4g} dB at 10 kHz, post.log printed another psr_db")
        rej = -20 * np.log10(np.abs(vout / vin))
        k_min = int(np.argmin(rej))
        ax.semilogx(f, rej, color=f"C{k}", lw=1.1,
                    label=f"{corner_label(d, c)}: {at:.1f} dB at 10 kHz, least {rej[k_min]:.2f} dB "
                          f"at {f[k_min] / 1e6:.1f} MHz")
    psr_min = lim["spec"]["psr"]["min"]
    ax.plot([PSR_FREQ_HZ], [psr_min], marker="^", color="C3", ms=7, ls="none",
            label=f"limit: at least {psr_min:g} dB at 10 kHz")
    floor = lim["spec"]["psr_floor"]["min"]
    ax.axhline(floor, color="C3", lw=0.8, ls="--",
               label=f"psr_floor row: at least {floor:g} dB, 10 Hz to 100 MHz "
                     f"({row_status(info, 'psr_floor')} in this run)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSR = −20 log |vout/vin| (dB)")
    ax.set_title("Supply rejection at 5 mA, 100 pF rail", fontsize=10)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(True, which="both", lw=0.4, alpha=0.6)
    ax.set_xlim(f[0], f[-1])
    return finish(fig, out, run_foot(info, netlist_views(list(runs.values())), "psr bench"))


def plot_zout(run: Path, info: dict, out: Path) -> Path:
    """|Zout| at tt, 50 uA and 5 mA, from one `signoff sim` of the zout bench that this script runs."""
    start = datetime.datetime.now(datetime.timezone.utc)
    print("running: " + " ".join(ZOUT_COMMAND), flush=True)
    try:
        done = subprocess.run(ZOUT_COMMAND, cwd=ROOT, capture_output=True, text=True)
    except OSError as exc:
        raise PlotError(f"'{' '.join(ZOUT_COMMAND)}' cannot start: {exc}") from None
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise PlotError(f"'{' '.join(ZOUT_COMMAND)}' exited {done.returncode}")
    fig, ax = plt.subplots(figsize=FIG_SIZE, gridspec_kw=dict(left=0.09, right=0.98, top=0.93, bottom=0.13))
    dirs = []
    for k, (name, amps) in enumerate([("5e-05", 50e-6), ("0.005", 5e-3)]):
        d = folder(ZOUT_DIR / f"tt_iload_{name}")
        dirs.append(d)
        path = d / "ac.raw"
        if path.is_file() and path.stat().st_mtime < start.timestamp() - 1:
            raise PlotError(f"{path}: older than this script's signoff sim (the sim did not write it)")
        f, (vout, iz) = ac(path, ["vout", "iz"])
        if np.any(iz == 0):
            raise PlotError(f"{path}: the injected current is zero at a frequency of the sweep")
        z = np.abs(vout / iz)
        peak = post_figure(d, "zout_peak_ohm")
        if abs(peak - np.max(z)) > 1e-4 * peak:
            raise PlotError(f"{d}: ac.raw gives a peak of {np.max(z):.6g} Ohm, post.log printed {peak:.6g}")
        k_pk = int(np.argmax(z))
        ax.loglog(f, z, color=f"C{k}", lw=1.1,
                  label=f"{load_label(amps)}: {z[0]:.3g} Ω at {f[0]:g} Hz, peak {z[k_pk]:.3g} Ω "
                        f"at {f[k_pk] / 1e6:.2f} MHz")
        ax.plot(f[k_pk], z[k_pk], "o", color=f"C{k}", ms=4)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zout| (Ω)")
    ax.set_title("Output impedance at tt (1.8 V, 27 °C), 100 pF rail", fontsize=10)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, which="both", lw=0.4, alpha=0.6)
    ax.set_xlim(f[0], f[-1])
    foot = (f"generated by {SCRIPT} from {' '.join(ZOUT_COMMAND)}, {start:%Y-%m-%d} (not a sign-off run); "
            f"{netlist_views(dirs)}")
    return finish(fig, out, foot)


def plot_line(run: Path, info: dict, out: Path) -> Path:
    """Input falling from 2.0 to 1.5 V at 5 mA: tt and the corner of the largest drop."""
    runs, drop, worst, shown = tt_and_worst(run / "spec" / "line", r"(?P<corner>\w+?)_iload_0\.005",
                                            "line at 5 mA", "drop_mv")
    fig, (ax_i, ax_o) = plt.subplots(2, 1, sharex=True, figsize=FIG_SIZE,
                                     gridspec_kw=dict(left=0.1, right=0.98, top=0.93, bottom=0.12,
                                                      height_ratios=[1, 2], hspace=0.08))
    colours = {"tt": "C0", worst: "C3"}
    for c in shown:
        t, (vin, vout) = tran(runs[c], ["vin", "vout"])
        label = corner_label(runs[c], c)
        ax_i.plot(t * 1e6, vin, color=colours[c], lw=1.0, label=label)
        note = " (largest drop)" if c == worst else ""
        ax_o.plot(t * 1e6, vout, color=colours[c], lw=1.0, label=f"{label}: drop {drop[c]:.2f} mV{note}")
    ax_i.set_ylabel("vin (V)")
    ax_o.set_ylabel("vout (V)")
    ax_o.set_xlabel("time (µs)")
    ax_i.set_title("Line: input 2.0 → 1.5 V in 100 µs at 5 mA, 100 pF rail", fontsize=10)
    ax_o.legend(fontsize=7, loc="best")
    ax_i.legend(fontsize=7, loc="upper right")
    for ax in (ax_i, ax_o):
        ax.grid(True, lw=0.4, alpha=0.6)
        ax.ticklabel_format(axis="y", useOffset=False)
    ax_o.set_xlim(0, t[-1] * 1e6)
    views = netlist_views([runs[c] for c in shown])
    return finish(fig, out, run_foot(info, views, "line bench"))


def plot_startup(run: Path, info: dict, out: Path) -> Path:
    """Start-up from a 10 us input ramp at tt, 0 and 5 mA."""
    bench = run / "spec" / "startup"
    dirs = [folder(bench / "tt_iload_0.0"), folder(bench / "tt_iload_0.005")]
    tp, vp = deck_pwl(dirs[0], "Vin")
    tp2, vp2 = deck_pwl(dirs[1], "Vin")
    if not (np.array_equal(tp, tp2) and np.array_equal(vp, vp2)):
        raise PlotError(f"{bench}: the two runs ramp the input differently")
    fig, (ax, ax_z) = plt.subplots(1, 2, figsize=FIG_SIZE, width_ratios=[1.6, 1],
                                   gridspec_kw=dict(left=0.08, right=0.98, top=0.92, bottom=0.13,
                                                    wspace=0.25))
    t_end = None
    t_ramp = next(tp[k] for k in range(len(tp) - 1) if vp[k] != vp[k + 1])
    for k, (d, amps) in enumerate(zip(dirs, [0.0, 5e-3])):
        t, (vout,) = tran(d, ["vout"])
        t_end = t[-1]
        settle = post_figure(d, "settle_us")
        ax.plot(t * 1e6, vout, color=f"C{k}", lw=1.1,
                label=f"vout at {load_label(amps)}: settles in {settle:.1f} µs")
        ax_z.plot(t * 1e6, vout, color=f"C{k}", lw=1.1)
        ax_z.axvline(t_ramp * 1e6 + settle, color=f"C{k}", lw=0.8, ls=":")
        if k == 0:
            try:
                final = time_mean(t, vout, t_end - STARTUP_FINAL_WINDOW, t_end)
            except FigureError as exc:
                raise PlotError(f"{d}: {exc}") from None
            ax_z.axhspan(final * (1 - STARTUP_BAND), final * (1 + STARTUP_BAND), color="0.92", lw=0,
                         label=f"±{STARTUP_BAND * 100:g}% of final at 0 A")
    tv = np.append(tp, t_end)
    vv = np.append(vp, vp[-1])
    ax.plot(tv * 1e6, vv, color="0.35", lw=1.0, ls="--", label="vin (deck's ramp)")
    ax.set_xlim(0, 30)
    ax.set_xlabel("time (µs)")
    ax.set_ylabel("voltage (V)")
    ax.set_title("Start-up at tt (1.8 V, 27 °C), 10 µs input ramp", fontsize=10)
    ax.legend(fontsize=7, loc="lower right")
    ax_z.set_xlim(5, 25)
    ax_z.set_ylim(1.15, 1.25)
    ax_z.set_title("vout near final; dotted: settled", fontsize=9)
    ax_z.legend(fontsize=7, loc="lower right")
    ax_z.set_xlabel("time (µs)")
    ax_z.set_ylabel("vout (V)")
    for a in (ax, ax_z):
        a.grid(True, lw=0.4, alpha=0.6)
    return finish(fig, out, run_foot(info, netlist_views(dirs), "startup bench"))


def plot_vout_spread(run: Path, info: dict, out: Path) -> Path:
    """vout of every mismatch sample of the dc bench, per corner and load, with the row's limits."""
    lim = limits()
    row = lim["spec"]["vout"]
    loads = row["at"]["iload"]
    n = int(row["samples"])
    bench = folder(run / "spec" / "dc")
    pat = re.compile(r"(?P<corner>\w+?)_iload_(?P<load>[\d.e+-]+)_sample_(?P<n>\d+)")
    groups: dict[tuple[str, float], dict[int, Path]] = {}
    for path in bench.iterdir():
        m = pat.fullmatch(path.name)
        if m:
            groups.setdefault((m.group("corner"), float(m.group("load"))), {})[int(m.group("n"))] = path
    bounds = {}
    values_csv = run / "spec" / "values.csv"
    if not values_csv.is_file():
        raise PlotError(f"{values_csv}: no such file")
    with values_csv.open(newline="") as fh:
        for rec in csv.DictReader(fh):
            m = re.fullmatch(r"(\w+) iload=([\d.e+-]+), 3sigma of (\d+) samples", rec["where"])
            if rec["row"] == "vout" and m:
                bounds.setdefault((m.group(1), float(m.group(2))), []).append(float(rec["value"]))
    fig, ax = plt.subplots(figsize=FIG_SIZE, gridspec_kw=dict(left=0.1, right=0.98, top=0.93, bottom=0.16))
    rng = np.random.default_rng(7)   # fixed jitter, so the PNG is the same from the same run
    ticks, names, dirs = [], [], []
    x = 0.0
    for c in lim["corners"]:
        for j, load in enumerate(loads):
            samples = groups.get((c, float(load)))
            if not samples:
                raise PlotError(f"{bench}: no run at {c} iload={load}")
            if sorted(samples) != list(range(1, n + 1)):
                raise PlotError(f"{bench}: {c} iload={load} has samples {sorted(samples)[:3]}..., "
                                f"expected 1 to {n}")
            v = np.array([post_figure(samples[s], "vout") for s in sorted(samples)])
            dirs.append(samples[1])
            b = bounds.get((c, float(load)))
            if not b or len(b) != 2:
                raise PlotError(f"{values_csv}: no mean -/+ 3 sigma of vout at {c} iload={load}")
            ax.plot(x + rng.uniform(-0.18, 0.18, v.size), v, "o", ms=2.5, color=f"C{j}", alpha=0.7,
                    label=f"sample at {load_label(float(load))}" if c == lim["corners"][0] else None)
            ax.plot([x + 0.3, x + 0.3], sorted(b), color=f"C{j}", lw=2,
                    label=(f"mean ± 3σ at {load_label(float(load))} (the row's figures)"
                           if c == lim["corners"][0] else None))
            ticks.append(x)
            names.append(f"{c}\n{load_label(float(load))}")
            x += 1.0
        x += 0.5
    ax.axhline(row["min"], color="C3", ls="--", lw=1, label=f"limits {row['min']:g} and {row['max']:g} V")
    ax.axhline(row["max"], color="C3", ls="--", lw=1)
    ax.set_xticks(ticks, names, fontsize=7)
    ax.set_ylabel("vout (V)")
    ax.set_ylim(row["min"] - 0.01, row["max"] + 0.01)
    ax.set_title(f"Output voltage, untrimmed: {n} mismatch samples at each corner and load", fontsize=10)
    ax.legend(fontsize=7, loc="upper right", ncol=3)
    ax.grid(True, axis="y", lw=0.4, alpha=0.6)
    ax.ticklabel_format(axis="y", useOffset=False)
    return finish(fig, out, run_foot(info, netlist_views(dirs), "dc bench"))


def plot_noise(run: Path, info: dict, out: Path) -> Path:
    """Output noise density at tt: the model and the whole regulator's .noise, from the model bench."""
    path = run / "spec" / "model" / "tt" / "noise_density.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file (the model bench has not written it)")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    header = "f_hz,model_nv_rthz,regulator_nv_rthz"
    if not lines or lines[0].replace(" ", "") != header:
        raise PlotError(f"{path}: the first line is not '{header}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            vals = [float(x) for x in line.split(",")]
        except ValueError:
            vals = []
        if len(vals) != 3 or not all(np.isfinite(vals)):
            raise PlotError(f"{path}: line {number} is not three numbers: {line.strip()[:60]}")
        rows.append(vals)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} frequencies, at least two needed")
    data = np.array(rows)
    f, model, reg = data[:, 0], data[:, 1], data[:, 2]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise PlotError(f"{path}: the frequencies are not positive and strictly increasing")
    if np.any(model <= 0) or np.any(reg <= 0):
        raise PlotError(f"{path}: a density is zero or negative")
    fig, ax = plt.subplots(figsize=FIG_SIZE, gridspec_kw=dict(left=0.1, right=0.98, top=0.93, bottom=0.13))
    ax.loglog(f, reg, color="C0", lw=1.1, label="regulator, transistors (.noise)")
    ax.loglog(f, model, color="C1", lw=1.1, ls="--", label="model")
    ax.axvspan(*NOISE_BAND_HZ, color="0.92", lw=0, label="noise row's band, 100 Hz to 100 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/√Hz)")
    ax.set_title("Output noise density at tt (1.8 V, 27 °C)", fontsize=10)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(True, which="both", lw=0.4, alpha=0.6)
    ax.set_xlim(f[0], f[-1])
    return finish(fig, out, run_foot(info, None, "model bench"))


def plot_model_undershoot(run: Path, info: dict, out: Path) -> Path:
    """vout after the 50 uA -> 5 mA edge at each corner: the model against the transistors,
    both from the model bench (its undershoot_model.csv and its load_step/tran.raw)."""
    lim = limits()
    bench = run / "spec" / "model"
    runs = runs_of(bench, r"(?P<corner>[a-z]+(?:_[a-z]+)?)")
    need_corners(runs, lim["corners"], "model")
    fig, axes = plt.subplots(2, 3, figsize=FIG_SIZE, sharey=True,
                             gridspec_kw=dict(left=0.08, right=0.98, top=0.9, bottom=0.13,
                                              hspace=0.45, wspace=0.08))
    t_edge, span = 10e-6, (-0.1e-6, 1.5e-6)   # load_step.sp: the load edge at 10 us
    for ax, corner in zip(axes.flat, lim["corners"]):
        d = runs[corner]
        t, (v,) = tran(d / "load_step", ["vout"])
        path = d / "undershoot_model.csv"
        if not path.is_file():
            raise PlotError(f"{path}: no such file (the model bench did not finish)")
        m = np.genfromtxt(path, delimiter=",", names=True)
        if m.dtype.names is None or not {"t_ns", "vout_v"} <= set(m.dtype.names) or m.size < 20:
            raise PlotError(f"{path}: no t_ns and vout_v columns of at least 20 points")
        figs = command_figures(d)
        k = (t >= t_edge + span[0]) & (t <= t_edge + span[1])
        km = m["t_ns"] * 1e-9 <= span[1]
        ax.plot((t[k] - t_edge) * 1e6, v[k], color="C0", lw=1.0, label="transistors")
        ax.plot(m["t_ns"][km] * 1e-3, m["vout_v"][km], color="C1", lw=1.0, ls="--", label="model")
        ax.axvspan(0, 0.5, color="0.92", lw=0)
        title = (f"{corner}: {figs['undershoot_tran_mv']:.0f} / {figs['undershoot_mv']:.0f} mV, "
                 f"{figs['undershoot_error_pct']:.1f} %")
        ax.set_title(title, fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.4, alpha=0.6)
        ax.set_xlabel("time from the edge (µs)", fontsize=7)
    axes.flat[0].set_ylabel("vout (V)", fontsize=8)
    axes.flat[3].set_ylabel("vout (V)", fontsize=8)
    axes.flat[0].legend(fontsize=7, loc="lower right")
    last = axes.flat[-1]
    last.axis("off")
    last.text(0.02, 0.5, "Load 50 µA → 5 mA, 500 ns edge (shaded).\n"
              "Titles: undershoot of the transistors /\nof the model, and the difference\n"
              "(the model_undershoot row, at most 25 %).", fontsize=7, va="center")
    fig.suptitle("Load-step undershoot: the model against the transistors, each corner", fontsize=10)
    views = netlist_views([runs[c] for c in lim["corners"]])
    return finish(fig, out, run_foot(info, views, "model bench"))


def plot_short(run: Path, info: dict, out: Path) -> Path:
    """A 1 Ohm short on vout held 20 us and removed, at tt and the corner of the largest short current."""
    runs, amps, worst, shown = tt_and_worst(run / "spec" / "ilim_short",
                                            r"(?P<corner>[a-z]+(?:_[a-z]+)?)_iload_0\.0", "ilim_short",
                                            "ilim_short_ma")
    fig, (ax_v, ax_i) = plt.subplots(2, 1, figsize=FIG_SIZE, sharex=True,
                                     gridspec_kw=dict(left=0.09, right=0.98, top=0.92, bottom=0.11,
                                                      hspace=0.12))
    dirs = []
    for k, corner in enumerate(shown):
        d = runs[corner]
        dirs.append(d)
        t, (vout, iin) = tran(d, ["vout", "iin"])
        rec = post_figure(d, "ilim_recover_us")
        peak = post_figure(d, "ilim_recover_peak_v")
        label = corner_label(d, corner)
        ax_v.plot(t * 1e6, vout, color=f"C{k}", lw=1.1,
                  label=f"{label}: back within 2 % in {rec:.1f} µs, peak {peak:.3f} V")
        ax_i.plot(t * 1e6, iin * 1e3, color=f"C{k}", lw=1.1,
                  label=f"{label}: {amps[corner]:.2f} mA settled in the short")
    row = limits()["spec"]
    ax_v.axhline(row["ilim_recover_peak"]["max"], color="0.5", lw=0.8, ls="--", label="1.320 V")
    ax_i.axhline(row["ilim_short"]["max"], color="0.5", lw=0.8, ls="--", label="15 mA")
    ax_i.set_ylim(0, 30)
    ax_v.set_ylabel("vout (V)")
    ax_i.set_ylabel("input current (mA)")
    ax_i.set_xlabel("time (µs); 1 Ω to vss from 20 to 40 µs, no load")
    ax_v.set_title("Short on vout and its removal (ilim_short)", fontsize=10)
    for a in (ax_v, ax_i):
        a.grid(True, lw=0.4, alpha=0.6)
        a.legend(fontsize=7, loc="upper right")
    ax_i.set_xlim(15, 60)
    return finish(fig, out, run_foot(info, netlist_views(dirs), "ilim_short bench"))


def plot_enable(run: Path, info: dict, out: Path) -> Path:
    """A start from en's rising edge with the input present, at tt, 0 and 5 mA."""
    bench = run / "spec" / "enable"
    dirs = [folder(bench / "tt_iload_0"), folder(bench / "tt_iload_0.005")]
    te, ve = deck_pwl(dirs[0], "Ven")
    fig, ax = plt.subplots(figsize=FIG_SIZE, gridspec_kw=dict(left=0.08, right=0.98, top=0.92,
                                                              bottom=0.11))
    t_end = None
    for k, (d, amps) in enumerate(zip(dirs, [0.0, 5e-3])):
        t, (vout,) = tran(d, ["vout"])
        t_end = t[-1]
        settle = post_figure(d, "settle_us")
        peak = post_figure(d, "peak_v")
        ax.plot(t * 1e6, vout, color=f"C{k}", lw=1.1,
                label=f"vout at {load_label(amps)}: within 2 % {settle:.1f} µs after en, peak {peak:.3f} V")
    ax.plot(np.append(te, t_end) * 1e6, np.append(ve, ve[-1]), color="0.35", lw=1.0, ls="--",
            label="en (deck's edge)")
    ax.set_xlim(55, 80)
    ax.set_xlabel("time (µs)")
    ax.set_ylabel("voltage (V)")
    ax.set_title("Start from en at tt (1.8 V input present, 27 °C)", fontsize=10)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(True, lw=0.4, alpha=0.6)
    return finish(fig, out, run_foot(info, netlist_views(dirs), "enable bench"))


def plot_en_sweep(run: Path, info: dict, out: Path) -> Path:
    """en swept up and down with the input present (vout against en), at tt and the corners
    of the highest turn-on and the lowest turn-off level; and the rail with en at 0.3 V on
    the 100 us input ramps, at tt and the corner of the highest peak."""
    sweeps = runs_of(run / "spec" / "en_sweep", r"(?P<corner>[a-z]+(?:_[a-z]+)?)")
    need_corners(sweeps, ["tt"], "en_sweep")
    on = {c: post_figure(d, "on_v") for c, d in sweeps.items()}
    off = {c: post_figure(d, "off_v") for c, d in sweeps.items()}
    shown = ["tt"]
    for c in (max(on, key=on.get), min(off, key=off.get)):
        if c not in shown:
            shown.append(c)
    ramps = runs_of(run / "spec" / "en_ramp",
                    r"(?P<corner>[a-z]+(?:_[a-z]+)?)_tramp_0\.0001_ven_0\.3")
    rshown, rpeak = ["tt"], {c: post_figure(d, "peak_v") for c, d in ramps.items()}
    need_corners(ramps, ["tt"], "en_ramp, 100 us ramps with en at 0.3 V")
    worst = max(rpeak, key=rpeak.get)
    if worst != "tt":
        rshown.append(worst)
    fig, (ax_s, ax_r) = plt.subplots(1, 2, figsize=FIG_SIZE,
                                     gridspec_kw=dict(left=0.07, right=0.99, top=0.91, bottom=0.12,
                                                      wspace=0.22))
    dirs = []
    for k, corner in enumerate(shown):
        d = sweeps[corner]
        dirs.append(d)
        t, (vout, en) = tran(d, ["vout", "en"])
        top = int(np.argmax(en))
        label = corner_label(d, corner)
        ax_s.plot(en[:top + 1], vout[:top + 1], color=f"C{k}", lw=1.1,
                  label=f"{label}: on at en = {on[corner]:.3f} V")
        ax_s.plot(en[top:], vout[top:], color=f"C{k}", lw=1.1, ls="--",
                  label=f"{label}: off at en = {off[corner]:.3f} V")
    for x in (0.3, 0.9):
        ax_s.axvline(x, color="0.5", lw=0.8, ls=":")
    ax_s.axhline(0.6, color="0.5", lw=0.8, ls=":")
    ax_s.set_xlabel("en (V): 0 to 1.2 V in 200 µs (solid), back in 200 µs (dashed)")
    ax_s.set_ylabel("vout (V)")
    ax_s.set_title("en swept up and down, input present, no load (en_sweep)", fontsize=9)
    ax_s.legend(fontsize=6.5, loc="center right")
    for k, corner in enumerate(rshown):
        d = ramps[corner]
        dirs.append(d)
        t, (vout, vin) = tran(d, ["vout", "vin"])
        label = corner_label(d, corner)
        ax_r.plot(t * 1e6, vout * 1e3, color=f"C{k}", lw=1.1,
                  label=f"vout at {label}: peak {rpeak[corner] * 1e3:.1f} mV")
        ax_r.plot(t * 1e6, vin * 100, color=f"C{k}", lw=0.8, ls="--",
                  label=f"input at {label} (V x 100)")
    ax_r.axhline(limits()["spec"]["off_ramp_peak"]["max"] * 1e3, color="0.5", lw=0.8, ls="--",
                 label="100 mV")
    ax_r.set_xlabel("time (µs); input 0 → vdd → 0, 100 µs each way")
    ax_r.set_ylabel("vout (mV)")
    ax_r.set_title("The rail with en at 0.3 V, trim at all ones (en_ramp)", fontsize=9)
    ax_r.legend(fontsize=6.5, loc="upper right")
    for a in (ax_s, ax_r):
        a.grid(True, lw=0.4, alpha=0.6)
    # The sweep runs the decoder through d_cosim, the ramp at transistor level: the two
    # views differ only there, so the ramp's (the longer) is named, and checked against
    # the sweep's with the decoder's cell left out.
    sweep_views, ramp_views = netlist_views(dirs[:len(shown)]), netlist_views(dirs[len(shown):])
    if sweep_views != ramp_views.replace(" trim,", ""):
        raise PlotError(f"en-sweep.png: en_sweep's cells ({sweep_views}) and en_ramp's "
                        f"({ramp_views}) differ beyond the decoder")
    return finish(fig, out, run_foot(info, ramp_views, "en_sweep (decoder in d_cosim), en_ramp"))


def search_figures(path: Path) -> dict[str, float]:
    """The trim search's figures from its command.log, beside its notes on stderr."""
    return log_figures(path, "trim search", notes="trim_search:")


def plot_trim(run: Path, info: dict, out: Path) -> Path:
    """Left: the output at 2.5 mA against the trim code at each corner (trim_scan's run,
    the level at the end of each code's hold). Right: each mismatch sample's output,
    untrimmed (dc at 0 and 5 mA, the vout row's runs) against trimmed (trim_search at 0
    and 5 mA, the code found at 2.5 mA), per corner."""
    lim = limits()
    corners = lim["corners"]
    scan = runs_of(run / "spec" / "trim_scan", r"(?P<corner>[a-z_]+)")
    need_corners(scan, corners, "trim_scan")
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(FIG_SIZE[0], FIG_SIZE[1]),
                                   gridspec_kw=dict(left=0.08, right=0.99, top=0.9, bottom=0.17, wspace=0.25))
    codes = np.arange(-32, 32)
    for k, c in enumerate(corners):
        d = scan[c]
        params = dict(re.findall(r"\b(t0|thold)=([\d.]+[a-z]*)", deck(d)))
        if set(params) != {"t0", "thold"}:
            raise PlotError(f"{d / 'run.sp'}: no .param t0 and thold")
        t0, th = spice_number(params["t0"], "t0"), spice_number(params["thold"], "thold")
        t, (vout,) = tran(d, ["vout"])
        ends = t0 + (codes + 33) * th - 0.05 * th
        if ends[-1] > t[-1]:
            raise PlotError(f"{d / 'tran.raw'}: ends at {t[-1]:.3g} s, before the last code's hold")
        ax1.plot(codes, np.interp(ends, t, vout), ".-", ms=3, lw=0.8, color=f"C{k}", label=c)
    ax1.axhline(1.2, color="0.5", lw=0.6, ls=":")
    ax1.set_xlabel("trim code")
    ax1.set_ylabel("vout at 2.5 mA (V)")
    ax1.set_title("Output against the trim code", fontsize=10)
    ax1.legend(fontsize=7)
    ax1.grid(True, lw=0.4, alpha=0.6)
    # right: untrimmed against trimmed samples
    dc_pat = re.compile(r"(?P<corner>\w+?)_iload_(?P<load>[\d.e+-]+)_sample_(?P<n>\d+)")
    untrimmed: dict[str, list[float]] = {}
    for path in folder(run / "spec" / "dc").iterdir():
        m = dc_pat.fullmatch(path.name)
        if m:
            untrimmed.setdefault(m.group("corner"), []).append(post_figure(path, "vout"))
    ts_pat = re.compile(r"(?P<corner>[a-z_]+?)_sample_(?P<n>\d+)")
    trimmed: dict[str, list[float]] = {}
    dirs = []
    for path in folder(run / "spec" / "trim_search").iterdir():
        m = ts_pat.fullmatch(path.name)
        if m:
            f = search_figures(path / "command.log")
            if "vout_0_v" not in f or "vout_5_v" not in f:
                raise PlotError(f"{path / 'command.log'}: no vout_0_v and vout_5_v (the search failed)")
            trimmed.setdefault(m.group("corner"), []).extend([f["vout_0_v"], f["vout_5_v"]])
            dirs.append(path)
    rng = np.random.default_rng(7)
    for k, c in enumerate(corners):
        if c not in untrimmed or c not in trimmed:
            raise PlotError(f"no dc or trim_search samples at {c}")
        u, v = np.array(untrimmed[c]), np.array(trimmed[c])
        ax2.plot(2 * k - 0.3 + rng.uniform(-0.15, 0.15, u.size), u, "o", ms=2, color="0.55",
                 label="untrimmed (dc, 0 and 5 mA)" if k == 0 else None)
        ax2.plot(2 * k + 0.3 + rng.uniform(-0.15, 0.15, v.size), v, "o", ms=2, color="C0",
                 label="trimmed (trim_search, 0 and 5 mA)" if k == 0 else None)
    row = lim["spec"]["vout_trimmed_mv"]
    ax2.axhspan(1.2 - row["max"] * 1e-3, 1.2 + row["max"] * 1e-3, color="C2", alpha=0.15,
                label=f"1.200 V ± {row['max']:g} mV (the trimmed row)")
    ax2.set_xticks([2 * k for k in range(len(corners))], corners, fontsize=7)
    ax2.set_ylabel("vout (V)")
    ax2.set_title("Mismatch samples, untrimmed and trimmed", fontsize=10)
    ax2.legend(fontsize=6.5, loc="upper left")
    ax2.grid(True, axis="y", lw=0.4, alpha=0.6)
    ax2.ticklabel_format(axis="y", useOffset=False)
    return finish(fig, out, run_foot(info, netlist_views([scan["tt"]]), "trim_scan, trim_search, dc"))


def plot_release(run: Path, info: dict, out: Path) -> Path:
    """Left: vout through the releases to no load of 0.5, 1, 2 and 5 us at code +31 and the
    corner of the highest peak (release_edges). Right: vout through the specification's
    step's release in each of the 10 mismatch samples at ss_hot and ff_hot (load_step)."""
    pat = re.compile(r"(?P<corner>[a-z]+(?:_[a-z]+)?)_code_(?P<code>-?\d+)_edge_(?P<edge>[\d.e+-]+)"
                     r"_ifinal_(?P<fin>[\d.e+-]+)")
    runs = {}
    for path in folder(run / "spec" / "release_edges").iterdir():
        m = pat.fullmatch(path.name)
        if m:
            runs[(m.group("corner"), int(m.group("code")), float(m.group("edge")),
                  float(m.group("fin")))] = path
    if len(runs) != 120:
        raise PlotError(f"{run / 'spec' / 'release_edges'}: {len(runs)} runs, expected 120")
    peaks = {k: post_figure(d, "peak_v") for k, d in runs.items()}
    worst = max(peaks, key=peaks.get)
    corner, code = worst[0], worst[1]
    edges = sorted({k[2] for k in runs})
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=FIG_SIZE,
                                   gridspec_kw=dict(left=0.07, right=0.99, top=0.91, bottom=0.12,
                                                    wspace=0.2))
    dirs = []
    for k, e in enumerate(edges):
        d = runs[(corner, code, e, 0.0)]
        dirs.append(d)
        t, (v,) = tran(d, ["vout"])
        found = set(re.findall(r"^\.param\s+trel\s*=\s*(\S+)", deck(d), re.MULTILINE | re.IGNORECASE))
        if len(found) != 1:
            raise PlotError(f"{d / 'run.sp'}: the deck sets trel {len(found)} ways, expected one")
        t_rel = spice_number(found.pop(), f"{d / 'run.sp'}, trel")
        m = (t >= t_rel - 1e-6) & (t <= t_rel + e + 6e-6)
        ax1.plot((t[m] - t_rel) * 1e6, v[m], color=f"C{k}", lw=1.0,
                 label=f"{e * 1e6:g} µs: peak {peaks[(corner, code, e, 0.0)]:.4f} V, "
                       f"ring {post_figure(d, 'ring_mv'):.1f} mV")
    lim = limits()["spec"]
    ax1.axhline(lim["release_peak"]["max"], color="0.5", lw=0.8, ls="--", label="1.320 V")
    ax1.set_xlabel("time from the release's start (µs)")
    ax1.set_ylabel("vout (V)")
    ax1.set_title(f"5 mA → 0 at code {code:+d}, {corner_label(dirs[0], corner)}", fontsize=8.5)
    ax1.legend(fontsize=6.5, loc="upper right")
    mc = runs_of(run / "spec" / "load_step", r"(?P<corner>(?:ss_hot|ff_hot)_sample_\d+)")
    for k, c in enumerate(("ss_hot", "ff_hot")):
        samples = sorted(n for n in mc if n.startswith(c + "_sample_"))
        if len(samples) != 10:
            raise PlotError(f"load_step: {len(samples)} mismatch samples at {c}, expected 10")
        tp, ip = deck_pwl(mc[samples[0]], "Visink")
        t_dn = float(tp[np.flatnonzero(np.diff(ip) != 0)[-1]])
        rings = []
        for n in samples:
            d = mc[n]
            dirs.append(d)
            t, (v,) = tran(d, ["vout"])
            m = (t >= t_dn - 0.5e-6) & (t <= t_dn + 5e-6)
            rings.append(post_figure(d, "ring_mv"))
            ax2.plot((t[m] - t_dn) * 1e6, v[m], color=f"C{k}", lw=0.6, alpha=0.8,
                     label=f"{c}, 10 samples: ring {min(rings):.1f} to {max(rings):.1f} mV"
                     if n == samples[-1] else None)
    ax2.set_xlabel("time from the release's start (µs)")
    ax2.set_ylabel("vout (V)")
    ax2.set_title("The step's release, 5 mA → 50 µA in 500 ns", fontsize=8.5)
    ax2.legend(fontsize=6.5, loc="upper right")
    for a in (ax1, ax2):
        a.grid(True, lw=0.4, alpha=0.6)
    return finish(fig, out, run_foot(info, netlist_views(dirs), "release_edges, load_step"))


CURVES = [
    ("load-step.png", plot_load_step),
    ("loop-gain.png", plot_loop_gain),
    ("psr.png", plot_psr),
    ("zout.png", plot_zout),
    ("line.png", plot_line),
    ("startup.png", plot_startup),
    ("vout-spread.png", plot_vout_spread),
    ("noise.png", plot_noise),
    ("model-undershoot.png", plot_model_undershoot),
    ("short.png", plot_short),
    ("enable.png", plot_enable),
    ("en-sweep.png", plot_en_sweep),
    ("trim.png", plot_trim),
    ("release.png", plot_release),
]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Draw the Sescap datasheet's curves from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/sescap", help="the signoff run folder")
    parser.add_argument("--out", default="docs", help="where the PNGs go")
    args = parser.parse_args(argv)
    run = Path(args.run) if Path(args.run).is_absolute() else ROOT / args.run
    out = Path(args.out) if Path(args.out).is_absolute() else ROOT / args.out
    try:
        folder(run)
        if not out.is_dir():
            raise PlotError(f"{out}: no such output folder")
        info = report(run)
    except PlotError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    failed = []
    for name, curve in CURVES:
        try:
            path = curve(run, info, out / name)
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
        except (PlotError, RawFileError) as exc:
            plt.close("all")
            failed.append(name)
            print(f"error: {name} not drawn: {exc}", file=sys.stderr)
    if failed:
        print(f"error: {len(failed)} of {len(CURVES)} curves not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
