"""The `model` bench: block benches at one corner, the model's parameters, the model, and
the transistor load step that the model is compared with.

A command bench of signoff (signoff/sescap.toml, bench `model`). signoff runs it once a
corner from the project's root, with

    SIGNOFF_HEADER   the corner's models, temperature, options and .param vdd
    SIGNOFF_NETLIST  the leaf cells as signed off (sescap_ea and sescap_hpf extracted)
    SIGNOFF_DIR      this run's folder; every deck runs in a folder of its own below it
    SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP

Every deck is simulated here, in this run: benches share no results and nothing is
cached. A deck is one of benches/model/*.sp or benches/*.sp, run with the header, the
netlist and the regulator's top level included ahead of it. The figures are printed as
"name = number" for signoff; every parameter the model takes is printed too, so that a
run shows what the model was fed. Any failed simulation or fit exits non-zero.

Figures (sescap/model.py has the equations):
    undershoot_mv           model's undershoot, 50 uA to 5 mA in 500 ns
    undershoot_tran_mv      the transistors' (load_step deck at this corner)
    undershoot_error_pct    |model - transistors| / transistors x 100
    model_pm_0ma_deg, model_fc_0ma_khz, model_pm_5ma_deg, model_fc_5ma_khz
                            the model's own loop (model.loop_gain, from the blocks' slopes
                            at its rest point): phase margin and crossover at 0 and 5 mA
    loop_pm_0ma_deg, loop_fc_0ma_khz, loop_pm_5ma_deg, loop_fc_5ma_khz
                            the same of the transistors (benches/loop.sp at this corner)
    noise_uvrms             model's output noise, 100 Hz to 100 kHz, at 5 mA, through the
                            model's own loop
    noise_reg_uvrms         .noise of the whole regulator at 5 mA, same band
    vout_0ma_v, vout_5ma_v  model's DC output (no mismatch)
    vout_3sigma_mv          3 sigma of the output from offset and divider mismatch
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
IB_DESIGN = 1.2e-6          # the bias branch's design current (sescap_bias)
SEEDS = range(1, 31)        # the fixed mismatch seeds of the DC spread
NOISE_LOAD = 5e-3           # the load of the noise figures


class BenchError(Exception):
    """A simulation, a file or a fit that failed: the bench exits non-zero."""


# --------------------------------------------------------------------------- netlist

def subckt_lines(netlist: str, name: str) -> tuple[list[str], list[str]]:
    """The ports and the element lines (continuations joined) of one subcircuit."""
    lines: list[str] = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    ports = None
    body: list[str] = []
    for line in lines:
        low = line.lower()
        if ports is None:
            if low.startswith(".subckt") and low.split()[1] == name:
                ports = [p for p in line.split()[2:] if "=" not in p]
            continue
        if low.startswith(".ends"):
            return ports, body
        if line and not line.startswith("*"):
            body.append(line)
    raise BenchError(f"the netlist has no complete subcircuit {name}")


def element_subckt(netlist: str, cell: str, element: str, new_name: str,
                   nodes: dict[str, str]) -> str:
    """A subcircuit holding one element line of `cell`, its nodes renamed by `nodes`
    (nodes not in the map go to ground), ports in the order of `nodes`' values."""
    _, body = subckt_lines(netlist, cell)
    found = [ln for ln in body if ln.split()[0].lower() == element.lower()]
    if len(found) != 1:
        raise BenchError(f"{cell} has {len(found)} elements named {element}, expected one")
    fields = found[0].split()
    positional = [t for t in fields[1:] if "=" not in t]
    params = [t for t in fields[1:] if "=" in t]
    if not fields[0].lower().startswith("x") or len(positional) < 2:
        raise BenchError(f"{cell}'s {element} is not a subcircuit instance: '{found[0]}'")
    pins = [nodes.get(t.lower(), "0") for t in positional[:-1]]
    out = [fields[0], *pins, positional[-1], *params]
    ports = " ".join(dict.fromkeys(nodes.values()))
    return f".subckt {new_name} {ports}\n{' '.join(out)}\n.ends {new_name}\n"


# --------------------------------------------------------------------------- decks

def inline_project_includes(text: str, depth: int = 0) -> str:
    """The text with $ROOT set to the project's root and each `.include $ROOT/...` line
    replaced by that file's text, the same done inside it (as signoff does for its
    decks): the top level's own includes, and the d_cosim model's path, name $ROOT."""
    if depth > 8:
        raise BenchError("includes nested more than 8 deep")
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            path = ROOT / m.group(1)
            if not path.is_file():
                raise BenchError(f"{line.strip()}: no such file")
            out.append(inline_project_includes(path.read_text(), depth + 1))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def singular_outside_stepping(log: str) -> list[str]:
    """The log's "singular matrix" warnings that no completed homotopy step follows.

    With the decoder at transistor level an operating point falls back on gmin or source
    stepping (design notes, 28), and ngspice warns of a singular matrix on some steps of
    it; a stepping that then completes (gmin stepping, or the source stepping that
    follows a failed one) has solved the circuit. A warning after which the analysis
    ends, errs or fails before any stepping completes is kept (design notes, 25).
    """
    kept = []
    for m in re.finditer(r"singular matrix[^\n]*", log, re.I):
        # the operating point's attempt goes on through the next homotopy steps: the
        # warning is benign if one of them completes before the analysis ends or fails
        nxt = re.search(r"stepping completed|No\. of Data Rows|could not be simulated|"
                        r"\berror\b|op failed", log[m.end():], re.I)
        if not nxt or not nxt.group(0).lower().startswith("stepping completed"):
            kept.append(m.group(0))
    return kept


def run_deck(name: str, deck: Path, *, header: Path, netlist: Path, workdir: Path,
             params: dict[str, float] | None = None, extra: str = "") -> Path:
    """Run one deck in workdir/name with the corner's header, the netlist and the top level.

    The deck's own title line is kept; $ROOT becomes the project's root. Returns the
    run's folder. Raises BenchError when ngspice fails or prints an error.
    """
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    title, _, body = text.partition("\n")
    if "sescap.spice" not in body:
        body = f".include $ROOT/spice/sescap.spice\n{body}"
    body = inline_project_includes(body)
    parts = [title,
             f".include {header}",
             f".include {netlist}",
             "".join(f".param {k}={v:.9g}\n" for k, v in (params or {}).items()),
             extra,
             body]
    (folder / "run.sp").write_text("\n".join(p for p in parts if p) + "\n")
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    out = (folder / "run.log").read_text(errors="replace")
    bad = [ln for ln in out.splitlines()
           if re.search(r"^\s*error\b|\berror:|fatal error|aborted|timestep too small|"
                     r"unable to find|undefined", ln, re.I)]
    bad += singular_outside_stepping(out)
    if proc.returncode != 0 or bad:
        raise BenchError(f"deck {name} ({deck.relative_to(ROOT)}) failed "
                         f"(exit {proc.returncode}): {bad[:3]}; see {folder / 'run.log'}")
    return folder


def raw(folder: Path, file: str, vectors: list[str], **kw):
    if kw.get("exact_points") == 1:
        kw["min_points"] = 1
    try:
        return read_raw(folder / file, vectors, **kw)
    except RawFileError as exc:
        raise BenchError(str(exc)) from None


# --------------------------------------------------------------------------- blocks

def pass_block(env: dict) -> dict:
    """Run benches/model/pass.sp; the pass device's tables and the passive elements."""
    netlist = env["netlist"].read_text()
    extra = (element_subckt(netlist, "sescap_pass", "XMP", "model_mp",
                            {"vout": "d", "gate": "g", "vdd": "s"})
             + element_subckt(netlist, "sescap_pass", "XCC", "model_cc", {"vout": "a", "gz": "b"})
             + element_subckt(netlist, "sescap_pass", "XCZ", "model_cz", {"gz": "a", "gate": "b"})
             + element_subckt(netlist, "sescap_pass", "XRZ", "model_rz", {"gz": "a", "gate": "b"}))
    folder = run_deck("pass", ROOT / "benches/model/pass.sp", extra=extra, **env["deck"])
    div = raw(folder, "div.raw", ["beta", "idiv", "vin"], exact_points=1)
    iv = raw(folder, "iv.raw", ["vg", "vd", "id"])
    caps = raw(folder, "caps.raw", ["vgk", "cggk", "cdgk", "cgdk"])
    mil = raw(folder, "miller.raw", ["cc", "cz", "rz"], scale="frequency", exact_points=1)
    vg = np.unique(np.round(iv["vg"], 6))
    vd = np.unique(np.round(iv["vd"], 6))
    if vg.size * vd.size != iv["id"].size:
        raise BenchError(f"pass iv.raw: {iv['id'].size} points do not make a {vg.size} x {vd.size} grid")
    # ngspice's nested dc: the first source sweeps fastest
    ids = iv["id"].reshape(vd.size, vg.size)
    return {
        "beta": float(div["beta"][0]),
        "r_div": 1.2 / float(div["idiv"][0]),
        "vin": float(div["vin"][0]),
        "pass_vg": vg, "pass_vd": vd, "pass_id": ids,
        "cap_vg": np.asarray(caps["vgk"]), "cgg": np.asarray(caps["cggk"]),
        "cdg": np.asarray(caps["cdgk"]), "cgd": np.asarray(caps["cgdk"]),
        "cc": float(abs(mil["cc"][0])), "cz": float(abs(mil["cz"][0])),
        "rz": float(abs(mil["rz"][0])),
    }


def _env() -> dict:
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    for p in (header, netlist):
        if not p.is_file():
            raise BenchError(f"{p} does not exist")
    return {"header": header, "netlist": netlist, "workdir": workdir,
            "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "deck": {"header": header, "netlist": netlist, "workdir": workdir}}


def ea_block(env: dict) -> dict:
    """Run benches/model/ea.sp; the amplifier's output current table i(vo, vd, vhp)."""
    folder = run_deck("ea", ROOT / "benches/model/ea.sp", **env["deck"])
    rest = raw(folder, "rest.raw", ["vhp_rest", "ib", "vin"], exact_points=1)
    levels, tables = [], []
    vhp = vd = None
    for k in range(8):
        t = raw(folder, f"table{k}.raw", ["vhpk", "vdk", "iout", "vo_lvl"])
        h = np.unique(np.round(t["vhpk"], 6))
        d = np.unique(np.round(t["vdk"], 6))
        if h.size * d.size != t["iout"].size:
            raise BenchError(f"ea table{k}.raw: {t['iout'].size} points do not make a "
                             f"{h.size} x {d.size} grid")
        if vhp is None:
            vhp, vd = h, d
        elif h.size != vhp.size or d.size != vd.size:
            raise BenchError(f"ea table{k}.raw: its grid differs from table0's")
        levels.append(float(t["vo_lvl"][0]))
        tables.append(np.asarray(t["iout"]).reshape(d.size, h.size))
    # the operating point behind the tables (as every regulator bench asserts it): the
    # bias branch at 0.5 to 1.5 times its design current and vhp at a diode's Vgs; a
    # dead bias would give tables of a dead amplifier
    ib, vhp_rest = float(rest["ib"][0]), float(rest["vhp_rest"][0])
    if not 0.5 * IB_DESIGN <= ib <= 1.5 * IB_DESIGN:
        raise BenchError(f"ea rest.raw: the bias branch carries {ib:.4g} A, outside "
                         f"{0.5 * IB_DESIGN:.3g} to {1.5 * IB_DESIGN:.3g} A")
    if not 0.2 <= vhp_rest <= 1.2:
        raise BenchError(f"ea rest.raw: vhp rests at {vhp_rest:.4g} V, outside a diode's 0.2 to 1.2 V")
    order = np.argsort(levels)
    return {
        "vhp_rest": vhp_rest, "ib_ea": ib,
        "ea_vo": np.asarray(levels)[order], "ea_vd": vd, "ea_vhp": vhp,
        "ea_i": np.stack([tables[i] for i in order]),   # [vo, vd, vhp], A into the gate
    }


def rail_block(env: dict) -> float:
    """Run benches/model/rail.sp; CL at the corner, F."""
    folder = run_deck("rail", ROOT / "benches/model/rail.sp", **env["deck"])
    return float(np.real(raw(folder, "rail.raw", ["cl"], scale="frequency", exact_points=1)["cl"][0]))


def hpf_block(env: dict) -> tuple[float, float]:
    """Run benches/model/hpf.sp; (alpha, tau_hp) of the boost network's high-pass."""
    folder = run_deck("hpf", ROOT / "benches/model/hpf.sp", **env["deck"])
    r = raw(folder, "hpf.raw", ["vhp"], scale="frequency")
    return model.fit_highpass(r["frequency"], r["vhp"])


def boost_block(env: dict, amp: model.Amplifier) -> dict:
    """Run benches/boost_ramp.sp; the amplifier's delay tau_ea, fitted to the dip copy.

    The table's current Iea(1.0 V, 0, vhp_l(t)), vhp_l the transistors' own vhp(t) through
    one pole of tau_ea, against the transistors' current into the held gate, i(Vgd), from
    100 ns before the ramp to 400 ns after its end.
    """
    folder = run_deck("boost_ramp", ROOT / "benches/boost_ramp.sp", **env["deck"])
    r = raw(folder, "boost_ramp.raw", ["ig_dip", "vhp_dip"], scale="time")
    t = np.asarray(r["time"])
    i_tran = np.asarray(r["ig_dip"])
    vhp = np.asarray(r["vhp_dip"])

    def static(vh):
        return np.array([amp.current(1.0, 0.0, v) for v in vh])

    tau = model.fit_amplifier_delay(t, i_tran, vhp, static, 0.9e-6, 1.5e-6)
    i_static = static(vhp)
    return {"tau_ea": tau, "t": t, "i_tran": i_tran, "i_static": i_static,
            "i_model": static(model.first_order_lag(t, vhp, tau)),
            "dip_peak_tran_ua": float(-np.min(i_tran)) * 1e6,
            "dip_peak_static_ua": float(-np.min(i_static)) * 1e6}


def mismatch_header(header: Path, seed: int, folder: Path) -> Path:
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text = header.read_text()
    out = []
    for line in text.splitlines():
        m = re.match(r"(\.lib\s+\S+corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$", line, re.I)
        if m and not m.group(3).endswith("_mismatch"):
            line = f"{m.group(1)}{m.group(3)}_mismatch"
        line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        out.append(line)
    new = "\n".join(out) + "\n"
    if new.count("_mismatch") < 2 or f"seed={seed}" not in new:
        raise BenchError(f"{header}: no MOS and resistor sections or seed option to turn to mismatch")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_seed{seed}.spice"
    path.write_text(new)
    return path


def zero_crossing(x: np.ndarray, y: np.ndarray) -> float:
    """x where y first changes sign, interpolated linearly."""
    s = np.sign(y)
    k = np.flatnonzero(s[:-1] * s[1:] <= 0)
    if k.size == 0:
        raise BenchError("the amplifier's current does not cross zero over the offset sweep")
    k = int(k[0])
    if y[k + 1] == y[k]:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def offset_block(env: dict, vg_0ma: float, vg_5ma: float, seeds: range) -> dict:
    """Run benches/model/offset.sp: nominal, then once a mismatch seed.

    Returns the nominal offsets at both gate levels and ratio, and the samples."""
    def one(name, header):
        deck = dict(env["deck"], header=header)
        folder = run_deck(name, ROOT / "benches/model/offset.sp",
                          params={"vg_0ma": vg_0ma, "vg_5ma": vg_5ma}, **deck)
        beta = float(raw(folder, "div.raw", ["beta"], exact_points=1)["beta"][0])
        vos = []
        for f in ("sweep0.raw", "sweep5.raw"):
            r = raw(folder, f, ["vd", "ig"])
            vos.append(zero_crossing(np.asarray(r["vd"]), np.asarray(r["ig"])))
        return vos[0], vos[1], beta

    nominal = one("offset", env["header"])
    samples = np.array([one(f"offset_seed{s}", mismatch_header(env["header"], s, env["workdir"] / "headers"))
                        for s in seeds])
    return {"vos_0ma": nominal[0], "vos_5ma": nominal[1], "beta_nom": nominal[2],
            "vos_samples": samples[:, :2], "beta_samples": samples[:, 2]}


def noise_block(env: dict, vd_bal: float, vg_5ma: float, vhp_rest: float, ib_ea: float) -> dict:
    """Run benches/model/noise.sp and noise_reg.sp; the blocks' densities and the
    regulator's, V^2/Hz."""
    from .measure import regulated_check
    blocks = run_deck("noise", ROOT / "benches/model/noise.sp",
                      params={"vd_bal": vd_bal, "vg_5ma": vg_5ma, "vhp_rest": vhp_rest,
                              "ib_ea": ib_ea}, **env["deck"])
    whole = run_deck("noise_reg", ROOT / "benches/model/noise_reg.sp", **env["deck"])
    regulated_check(float(np.real(raw(whole, "op.raw", ["vout_op"], exact_points=1)["vout_op"][0])),
                    "vout at the whole regulator's noise operating point")
    out = {}
    for folder, name, vec in ((blocks, "ea_full", "in_v2"), (blocks, "ea_bias", "in_v2"),
                              (blocks, "ea_alone", "in_v2"), (blocks, "div", "out_v2"),
                              (blocks, "ref", "out_v2"), (whole, "reg", "out_v2")):
        r = raw(folder, f"{name}.raw", [vec], scale="frequency")
        f = np.asarray(r["frequency"])
        if "f" in out and (f.size != out["f"].size or np.any(np.abs(f / out["f"] - 1) > 1e-9)):
            raise BenchError(f"noise {name}.raw: its frequencies differ from the others'")
        out["f"] = f
        out[name] = np.real(np.asarray(r[vec]))
    return out


def loop_block(env: dict, i_load: float) -> dict:
    """Run benches/loop.sp at i_load; T(f) by Tian's method, and its figures."""
    from .measure import loop_figures, operating_point_check, tian_loop_gain, tian_runs_check
    folder = run_deck(f"loop_{i_load:g}", ROOT / "benches/loop.sp",
                      params={"iload": i_load}, **env["deck"])
    for op in ("op.raw", "op2.raw"):
        r = raw(folder, op, ["vout", "ib"], exact_points=1)
        operating_point_check(float(np.real(r["vout"][0])), float(np.real(r["ib"][0])), IB_DESIGN)
    v = raw(folder, "tian_v.raw", ["vx", "vy", "ix"], scale="frequency")
    i = raw(folder, "tian_i.raw", ["vx", "vy", "ix"], scale="frequency")
    tian_runs_check(v["vx"], v["vy"], i["vx"], i["vy"])
    t = tian_loop_gain(v["vy"], v["ix"], i["vy"], i["ix"])
    return {"f": np.asarray(v["frequency"]), "t": t, **loop_figures(v["frequency"], t)}


def transistor_step(env: dict) -> dict:
    """Run benches/load_step.sp at this corner; the transistors' figures and waveform."""
    from .measure import load_step_figures
    folder = run_deck("load_step", ROOT / "benches/load_step.sp", **env["deck"])
    r = raw(folder, "tran.raw", ["vout"], scale="time")
    t, v = np.asarray(r["time"]), np.asarray(r["vout"])
    # the deck's edges: 50 uA -> 5 mA from 10 us, back from 25 us, 500 ns each
    return {"t": t, "vout": v, **load_step_figures(t, v, 10e-6, 25e-6, 500e-9)}


# --------------------------------------------------------------------------- the bench

def regulator(p: dict) -> model.Regulator:
    """The model's parameters, gathered into a model.Regulator."""
    return model.Regulator(
        vref=1.0, beta=p["beta"], r_div=p["r_div"], c_load=p["c_load"], cc=p["cc"],
        cz=p["cz"], rz=p["rz"], alpha_hp=p["alpha_hp"], tau_hp=p["tau_hp"],
        vhp_rest=p["vhp_rest"], tau_ea=p["tau_ea"],
        pas=model.PassDevice(p["pass_vg"], p["pass_vd"], p["pass_id"], p["cap_vg"],
                             p["cgg"], p["cgd"], p["cdg"]),
        amp=model.Amplifier(p["ea_vo"], p["ea_vd"], p["ea_vhp"], p["ea_i"]))


def balance_vd(reg: model.Regulator, vg: float) -> float:
    """vd at which the amplifier's table gives no current at the gate level vg."""
    vd = reg.amp.vd
    i = np.array([reg.amp.current(vg, x, reg.vhp_rest) for x in vd])
    return zero_crossing(vd, i)


def run(env: dict) -> dict[str, float]:
    """Every block bench, the fits, the model and the transistor step; the figures."""
    fig: dict[str, float] = {}
    p: dict = {}
    p.update(pass_block(env))
    p.update(ea_block(env))
    p["c_load"] = rail_block(env)
    p["alpha_hp"], p["tau_hp"] = hpf_block(env)
    amp = model.Amplifier(p["ea_vo"], p["ea_vd"], p["ea_vhp"], p["ea_i"])
    boost = boost_block(env, amp)
    p["tau_ea"] = boost["tau_ea"]
    reg = regulator(p)
    fig.update({"beta": p["beta"], "r_div_kohm": p["r_div"] / 1e3, "c_load_pf": p["c_load"] * 1e12,
                "cc_pf": p["cc"] * 1e12, "cz_pf": p["cz"] * 1e12, "rz_kohm": p["rz"] / 1e3,
                "alpha_hp": p["alpha_hp"], "tau_hp_ns": p["tau_hp"] * 1e9,
                "vhp_rest_v": p["vhp_rest"], "tau_ea_ns": p["tau_ea"] * 1e9,
                "boost_dip_peak_ua": boost["dip_peak_static_ua"],
                "boost_dip_peak_tran_ua": boost["dip_peak_tran_ua"]})

    # DC: the model's operating points, then the offset and ratio spread.
    vo0, vg0 = model.equilibrium(reg, 0.0)
    vo5, vg5 = model.equilibrium(reg, 5e-3)
    off = offset_block(env, vg0, vg5, SEEDS)
    sig_vos = float(np.std(off["vos_samples"], axis=0, ddof=1).max())
    sig_beta = float(np.std(off["beta_samples"], ddof=1))
    fig.update({"vout_0ma_v": vo0, "vout_5ma_v": vo5, "vg_0ma_v": vg0, "vg_5ma_v": vg5,
                "vos_0ma_mv": off["vos_0ma"] * 1e3, "vos_5ma_mv": off["vos_5ma"] * 1e3,
                "vout_eq_0ma_v": model.dc_vout(1.0, off["vos_0ma"], off["beta_nom"]),
                "vout_eq_5ma_v": model.dc_vout(1.0, off["vos_5ma"], off["beta_nom"]),
                "sigma_vos_mv": sig_vos * 1e3, "sigma_beta_ppm": sig_beta / p["beta"] * 1e6,
                "vout_3sigma_mv": 3e3 * model.dc_spread(1.0, p["beta"], sig_vos, sig_beta)})

    # The loop: the model's own, from the blocks' slopes at its rest points, and the
    # transistors' (the loop bench) at 0 and 5 mA.
    loops = {}
    for tag, i_load in (("0ma", 0.0), ("5ma", NOISE_LOAD)):
        lpar = model.loop_params(reg, i_load)
        mine = model.loop_margins(lpar)
        bench = loop_block(env, i_load)
        loops[tag] = lpar
        fig.update({f"gm_ea_{tag}_us": lpar.gm_ea * 1e6, f"go_ea_{tag}_ns": lpar.go_ea * 1e9,
                    f"gm_pass_{tag}_ms": lpar.gm_p * 1e3, f"gds_pass_{tag}_us": lpar.gds_p * 1e6,
                    f"cgg_{tag}_pf": lpar.cgg * 1e12, f"cgd_{tag}_pf": lpar.cgd * 1e12,
                    f"cdg_{tag}_pf": lpar.cdg * 1e12,
                    f"model_pm_{tag}_deg": mine["pm_deg"], f"model_fc_{tag}_khz": mine["fc_hz"] / 1e3,
                    f"loop_pm_{tag}_deg": bench["pm_deg"], f"loop_fc_{tag}_khz": bench["fc_hz"] / 1e3,
                    f"model_dc_gain_{tag}_db": mine["dc_gain_db"],
                    f"loop_dc_gain_{tag}_db": bench["dc_gain_db"]})
        t_model = model.loop_gain(lpar, bench["f"])
        np.savetxt(env["workdir"] / f"loop_{tag}.csv",
                   np.c_[bench["f"], np.abs(bench["t"]), np.degrees(np.unwrap(np.angle(bench["t"]))),
                         np.abs(t_model), np.degrees(np.unwrap(np.angle(t_model)))],
                   delimiter=",", header="f_hz,loop_mag,loop_deg,model_mag,model_deg",
                   comments="", fmt="%.6g")

    # Noise at 5 mA, through the model's own loop.
    vd_bal = balance_vd(reg, vg5)
    nz = noise_block(env, vd_bal, vg5, p["vhp_rest"], p["ib_ea"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    # the kit's note: rppd must make thermal noise in .noise; the divider's density at
    # 100 kHz against 4 k T (R_top || R_bottom), R_top = Rdiv (1 - beta), R_bottom = Rdiv beta.
    # At least 0.8 of it: the rppd noise is there. At most 1.6: fb now sees the divider
    # through the selected tap switch (1.1 to 1.6 kOhm on, the trim scan), whose channel
    # noise adds 0.2 to 0.4 of the divider's own (1.38 at tt; design notes, 31).
    r_par = p["r_div"] * p["beta"] * (1 - p["beta"])
    k100 = int(np.argmin(np.abs(nz["f"] - 100e3)))
    ratio = float(nz["div"][k100] / model.thermal_density(r_par, temp))
    fig["rppd_thermal_ratio"] = ratio
    if not 0.8 <= ratio <= 1.6:
        raise BenchError(f"the divider's .noise at 100 kHz is {ratio:.3g} x 4kTR: the rppd model's "
                         f"thermal noise is not trusted (the kit's note)")
    h2 = model.noise_to_output(nz["f"], model.loop_gain(loops["5ma"], nz["f"]), p["beta"])
    s_model = h2 * (nz["ea_full"] + nz["div"] + nz["ref"])
    fig["noise_uvrms"] = model.integrate_noise(nz["f"], s_model) * 1e6
    fig["noise_reg_uvrms"] = model.integrate_noise(nz["f"], nz["reg"]) * 1e6
    # each block's share: the amplifier alone, the bias (ea_bias - ea_alone) and the boost
    # path (ea_full - ea_bias) as the quadrature differences of the integrated noise
    part = {name: model.integrate_noise(nz["f"], h2 * nz[name])
            for name in ("ea_alone", "ea_bias", "ea_full", "div", "ref")}
    fig["noise_ea_alone_uvrms"] = part["ea_alone"] * 1e6
    fig["noise_bias_uvrms"] = np.sqrt(max(part["ea_bias"] ** 2 - part["ea_alone"] ** 2, 0.0)) * 1e6
    fig["noise_boost_uvrms"] = np.sqrt(max(part["ea_full"] ** 2 - part["ea_bias"] ** 2, 0.0)) * 1e6
    fig["noise_div_uvrms"] = part["div"] * 1e6
    fig["noise_ref_uvrms"] = part["ref"] * 1e6
    np.savetxt(env["workdir"] / "noise_density.csv",
               np.c_[nz["f"], np.sqrt(s_model) * 1e9, np.sqrt(nz["reg"]) * 1e9],
               delimiter=",", header="f_hz,model_nv_rthz,regulator_nv_rthz", comments="", fmt="%.6g")

    # Load step: the model, then the transistors.
    t, vo, vg, ia = model.load_step(reg)
    und = float(vo[0] - np.min(vo))
    tr = transistor_step(env)
    fig["undershoot_mv"] = und * 1e3
    fig["undershoot_tran_mv"] = tr["undershoot_mv"]
    fig["undershoot_error_pct"] = abs(und * 1e3 - tr["undershoot_mv"]) / tr["undershoot_mv"] * 100
    np.savetxt(env["workdir"] / "undershoot_model.csv", np.c_[t * 1e9, vo, vg, ia * 1e6],
               delimiter=",", header="t_ns,vout_v,vg_v,iea_ua", comments="", fmt="%.9g")
    return fig


def main(argv: list[str] | None = None) -> int:
    from .measure import FigureError
    try:
        env = _env()
        figures = run(env)
    except (BenchError, model.ModelError, FigureError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
