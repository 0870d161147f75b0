#!/usr/bin/env python3
"""The trim decoder's flow figures for sign-off, from the flow's own reports.

Usage (from the project's root):
    python3 tools/flow_figures.py [--work build/flow] [--no-make]

It first runs `make flow` (a no-op when the routed block is up to date), so that it
never reads a stale or missing flow; --no-make leaves that out (tests). Then it
prints, one a line, as "name = number":

    drc_violations      detailed routing's DRC count: the flow's metric
                        detailedroute__route__drc_errors (logs/.../5_2_route.json),
                        which must equal the number of violations listed in its
                        report reports/.../5_route_drc.rpt
    unconnected_nets    from tools/flow_figures.tcl on 6_final.odb (openroad): signal
                        nets with fewer than two connections or with no routed wire,
                        and cell pins on no net
    antenna_violations  check_antennas on 6_final.odb (nets over the ratio); the
                        flow's own count after detailed routing must agree
    antenna_cells       sg13g2_antennanp instances: the larger of their count in the
                        final netlist 6_final.v and in 6_final.odb (design review G4:
                        there must be none)
    area_um2            the standard cells' area, fill cells excluded
                        (finish__design__instance__area__stdcell, logs/.../6_report.json)
    core_area_um2, die_area_um2   the core's and the die's area (same file)
    cells               the number of standard cells, fill cells excluded
    slack_slow_ns, slack_fast_ns  the worst max-delay slack from trim to sel_n at
                        the slow and the fast Liberty corner, extracted parasitics,
                        5 % derate (tools/flow_figures.tcl)

A missing report, an unreadable value or a disagreement between two sources ends
the script with exit 1 and one line "error: ..." on stderr, before any figure is
printed: it never prints a figure that it could not read.

Python 3.11 standard library only.
"""

from __future__ import annotations

import argparse
import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "sescap_trim"
VARIANT = "base"
ANTENNA_CELL = "sg13g2_antennanp"


class FigureError(Exception):
    """A report is missing or could not be read."""


def stage_dirs(work: Path) -> dict[str, Path]:
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {kind: work / kind / tail for kind in ("logs", "reports", "results")}


def read_json_metrics(path: Path) -> dict:
    """One of the flow's metrics files (a JSON object)."""
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise FigureError(f"{path} is not valid JSON: {exc}") from None
    if not isinstance(data, dict):
        raise FigureError(f"{path} holds no JSON object")
    return data


def metric(data: dict, key: str, path: Path, *, integer: bool = False) -> float:
    """One number of a metrics file; a missing or non-numeric value is an error."""
    if key not in data:
        raise FigureError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{path}: {key} is not a number: {value!r}")
    if integer:
        if value != int(value) or value < 0:
            raise FigureError(f"{path}: {key} is not a count: {value!r}")
        return int(value)
    return float(value)


def count_drc_report(path: Path) -> int:
    """Violations listed in detailed routing's DRC report (empty when there are none).

    Each violation opens with a line "violation type: NAME", followed by its
    "srcs:" and "bbox =" lines. Any other non-blank line is an unparsed line.
    """
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    count = 0
    expect = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if re.match(r"violation type:\s*\S", text):
            count += 1
            expect = "srcs"
        elif text.startswith("srcs:") and expect == "srcs":
            expect = "bbox"
        elif re.match(r"bbox\s*=", text) and expect == "bbox":
            expect = None
        else:
            raise FigureError(f"{path}:{number}: unparsed line: {text[:80]!r}")
    if expect is not None:
        raise FigureError(f"{path}: the last violation is cut short")
    return count


def count_cells_in_verilog(path: Path, master: str) -> int:
    """Instances of MASTER in a gate-level Verilog netlist (one module, ORFS's form)."""
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    text = path.read_text()
    if not re.search(r"^\s*module\s+\w+", text, flags=re.M) or not re.search(r"^\s*endmodule\b", text, flags=re.M):
        raise FigureError(f"{path} is not a complete Verilog module")
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return len(re.findall(rf"(?<![\w$]){re.escape(master)}\s+\\?[\w$\[\].]+\s*\(", text))


def parse_openroad_figures(output: str) -> dict[str, float]:
    """The lines "fig NAME VALUE" of tools/flow_figures.tcl; "fig done 1" must close them."""
    figures: dict[str, float] = {}
    done = False
    for line in output.splitlines():
        if not line.startswith("fig "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FigureError(f"flow_figures.tcl: unparsed line {line!r}")
        name, value = parts[1], parts[2]
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"flow_figures.tcl: {name} is not a number: {value!r}") from None
        if name == "done":
            done = True
            continue
        figures[name] = number
    if not done:
        raise FigureError("flow_figures.tcl did not finish (no 'fig done' line)")
    for name in ("unconnected_nets", "antenna_violations", "antenna_cells_odb", "slack_slow_ns", "slack_fast_ns"):
        if name not in figures:
            raise FigureError(f"flow_figures.tcl printed no {name}")
    return figures


def run_openroad(results: Path, platform_dir: Path) -> dict[str, float]:
    exe = shutil.which("openroad")
    if exe is None:
        raise FigureError("openroad is not on PATH")
    env = dict(os.environ)
    env.update(
        FIG_ODB=str(results / "6_final.odb"),
        FIG_SDC=str(results / "6_final.sdc"),
        FIG_SPEF=str(results / "6_final.spef"),
        FIG_SLOW_LIB=str(platform_dir / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        FIG_FAST_LIB=str(platform_dir / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    )
    for key in ("FIG_ODB", "FIG_SDC", "FIG_SPEF", "FIG_SLOW_LIB", "FIG_FAST_LIB"):
        if not Path(env[key]).is_file():
            raise FigureError(f"{env[key]} is missing")
    script = ROOT / "tools" / "flow_figures.tcl"
    run = subprocess.run([exe, "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                         capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL, timeout=600)
    log = run.stdout + run.stderr
    (results / "flow_figures.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\[ERROR", log, flags=re.M):
        raise FigureError(f"openroad failed on {script.name} (exit {run.returncode}; log {results / 'flow_figures.log'})")
    return parse_openroad_figures(run.stdout)


def figures(work: Path, platform_dir: Path, *, openroad_output: str | None = None) -> dict[str, float]:
    dirs = stage_dirs(work)
    logs, reports, results = dirs["logs"], dirs["reports"], dirs["results"]

    route_json = logs / "5_2_route.json"
    route = read_json_metrics(route_json)
    drc = metric(route, "detailedroute__route__drc_errors", route_json, integer=True)
    listed = count_drc_report(reports / "5_route_drc.rpt")
    if listed != drc:
        raise FigureError(f"detailed routing's DRC count {drc} ({route_json.name}) differs from the "
                          f"{listed} violations listed in 5_route_drc.rpt")
    flow_antenna = metric(route, "detailedroute__antenna__violating__nets", route_json, integer=True)

    final_json = logs / "6_report.json"
    final = read_json_metrics(final_json)
    area = metric(final, "finish__design__instance__area__stdcell", final_json)
    core = metric(final, "finish__design__core__area", final_json)
    die = metric(final, "finish__design__die__area", final_json)
    cells = metric(final, "finish__design__instance__count__stdcell", final_json, integer=True)

    antenna_v = count_cells_in_verilog(results / "6_final.v", ANTENNA_CELL)

    if openroad_output is None:
        odb = run_openroad(results, platform_dir)
    else:
        odb = parse_openroad_figures(openroad_output)
    if int(odb["antenna_violations"]) != flow_antenna:
        raise FigureError(f"check_antennas on 6_final.odb found {int(odb['antenna_violations'])} nets, "
                          f"the flow {flow_antenna} after detailed routing")

    return {
        "drc_violations": drc,
        "unconnected_nets": int(odb["unconnected_nets"]),
        "antenna_violations": int(odb["antenna_violations"]),
        "antenna_cells": max(antenna_v, int(odb["antenna_cells_odb"])),
        "area_um2": area,
        "core_area_um2": core,
        "die_area_um2": die,
        "cells": cells,
        "slack_slow_ns": odb["slack_slow_ns"],
        "slack_fast_ns": odb["slack_fast_ns"],
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default="build/flow", help="the flow's WORK_HOME (default build/flow)")
    parser.add_argument("--no-make", action="store_true", help="read the reports as they are; do not run make flow")
    parser.add_argument("--openroad-output", help="a file holding flow_figures.tcl's output, in place of running it (tests)")
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        if not args.no_make:
            # The flow's lock (as tools/trim_tb.sh takes it), held from make flow
            # until the reports are read: a bench beside this one never remakes the
            # block meanwhile. It is let go when the process ends.
            (ROOT / "build").mkdir(exist_ok=True)
            lock = open(ROOT / "build" / "flow.lock", "w")
            fcntl.flock(lock, fcntl.LOCK_EX)
            run = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT, stdin=subprocess.DEVNULL,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if run.returncode != 0:
                sys.stderr.write(run.stdout[-4000:])
                raise FigureError(f"make flow failed (exit {run.returncode})")
        openroad_output = None
        if args.openroad_output:
            path = Path(args.openroad_output)
            if not path.is_file():
                raise FigureError(f"{path} is missing")
            openroad_output = path.read_text()
        work = Path(args.work)
        if not work.is_absolute():
            work = ROOT / work
        values = figures(work, flow_home / "platforms" / PLATFORM, openroad_output=openroad_output)
    except FigureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}".rstrip("0").rstrip(".")
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
