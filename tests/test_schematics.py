"""The leaf schematics (xschem/<cell>.sch, the design source) and their netlists.

Each schematic is netlisted here with tools/netlist.sh under an empty HOME, as
`make netlist` does, and the netlist is checked: one .subckt whose ports are the
symbol's in order, HV devices only, every MOS with w, l, ng and m, every passive
with w, l and m. The schematic itself is checked for what a reader needs: beside
each device a text that starts with its name and gives the reason for its size,
and no device left off a wire or a label. One netlist is loaded in ngspice with
the kit's models.

xschem, ngspice and the kit (PDK_ROOT/ihp-sg13g2) are required: where one is
missing the tests fail, they are not skipped.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
XSCHEM = REPO / "xschem"
TOOLS = REPO / "tools"
CELLS = {
    "sescap_bias": ["vdd", "vss", "ib_ea", "ib_hp", "ib_lim", "ib_rel", "en_v", "enb_v", "nb"],
    "sescap_ea": ["vdd", "vss", "ref", "fb", "out", "vhp", "ib"],
    "sescap_en": ["vdd", "vss", "en", "gate", "en_v", "enb_v"],
    "sescap_hpf": ["vss", "vout", "vhp", "ib"],
    "sescap_ilim": ["vdd", "vss", "gate", "ref", "ib"],
    "sescap_pass": ["vdd", "vss", "gate", "vout", "fb", *(f"sel_n[{j}]" for j in range(63, -1, -1))],
    "sescap_rel": ["vdd", "vss", "vout", "vhp", "ith", "fb", "ref", "nb"],
}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim"}
# Pin offsets of the kit's symbols at rotation 0, no flip (sg13g2_pr/*.sym).
PINS = {
    "sg13_hv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_hv_pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "rhigh": {"P": (0, -30), "M": (0, 30)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
}
# A reason text starts within this distance (schematic units) of its device.
BESIDE = 500


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit is needed"
    k = Path(root) / "ihp-sg13g2"
    assert (k / "libs.tech" / "xschem" / "xschemrc").is_file(), f"kit xschemrc missing under {k}"
    return k


def run(cmd, **kw):
    return subprocess.run([str(c) for c in cmd], capture_output=True, text=True, timeout=600,
                          stdin=subprocess.DEVNULL, **kw)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Every leaf netlisted by tools/netlist.sh under an empty HOME."""
    assert shutil.which("xschem"), "xschem not found on PATH: this test needs it"
    kit()
    base = tmp_path_factory.mktemp("netlist")
    home = base / "home"
    home.mkdir()
    out = {}
    for cell in CELLS:
        r = run(["bash", TOOLS / "netlist.sh", XSCHEM / f"{cell}.sch", base / "out"],
                env=dict(os.environ, HOME=str(home)))
        assert r.returncode == 0, f"netlist.sh failed on {cell}:\n{r.stdout}\n{r.stderr}"
        out[cell] = (base / "out" / f"{cell}.spice").read_text()
    return out


def body(text: str) -> list[str]:
    """The netlist's lines with xschem's continuation lines (+) joined, comments left out."""
    lines: list[str] = []
    for ln in text.splitlines():
        if not ln.strip() or ln.startswith("*"):
            continue
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    return lines


def params(line: str) -> dict[str, str]:
    return dict(tok.split("=", 1) for tok in line.split() if "=" in tok)


def instances(sch: str) -> list[dict]:
    """Instances of the schematic: symbol, origin, rotation, flip and attributes."""
    found = []
    for m in re.finditer(r"^C \{(\S+)\} (\S+) (\S+) (\d) (\d) \{(.*?)\}$", sch, re.M | re.S):
        sym, x, y, rot, flip, attrs = m.groups()
        found.append({"sym": sym, "x": float(x), "y": float(y), "rot": int(rot), "flip": int(flip),
                      "attrs": dict(re.findall(r"(\w+)=(\S+)", attrs))})
    return found


def texts(sch: str) -> list[tuple[str, float, float]]:
    return [(m.group(1), float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) \d \d \S+ \S+ \{", sch, re.M | re.S)]


def wire_points(sch: str) -> set[tuple[float, float]]:
    """Every point that lies on a wire, end or inside, at a step of 1 unit."""
    pts = set()
    for m in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) \{", sch, re.M):
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        steps = int(max(abs(x2 - x1), abs(y2 - y1)))
        for i in range(steps + 1):
            t = i / steps if steps else 0
            pts.add((round(x1 + (x2 - x1) * t), round(y1 + (y2 - y1) * t)))
    return pts


def pin_at(dx: float, dy: float, rot: int, flip: int) -> tuple[float, float]:
    """xschem's transform of a symbol pin: flip mirrors x, then rot turns by 90 degrees."""
    if flip:
        dx = -dx
    for _ in range(rot):
        dx, dy = -dy, dx
    return dx, dy


# ---------------------------------------------------------------- netlists

@pytest.mark.parametrize("cell", CELLS)
def test_netlist_is_one_subckt_with_symbol_ports(netlists, cell):
    lines = body(netlists[cell])
    assert lines[0].split() == [".subckt", cell, *CELLS[cell]]
    assert lines[-1].lower().startswith(".ends")
    assert sum(ln.lower().startswith(".subckt") for ln in lines) == 1
    sym = (XSCHEM / f"{cell}.sym").read_text()
    pins = []
    for name in re.findall(r"\{name=(\S+) dir=\S+\}", sym):
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)   # a bus pin, msb first
        if bus:
            hi, lo = int(bus.group(2)), int(bus.group(3))
            pins += [f"{bus.group(1)}[{j}]" for j in range(hi, lo - 1, -1)]
        else:
            pins.append(name)
    assert pins == CELLS[cell], "symbol port order"


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_is_hv_and_sized(netlists, cell):
    devices = body(netlists[cell])[1:-1]
    assert devices, f"{cell} has no device"
    for line in devices:
        tok = line.split()
        model = next(t for t in tok[1:] if "=" not in t and t in KIT_DEVICES | {"sg13_lv_nmos", "sg13_lv_pmos"})
        if cell == "sescap_pass" and tok[0].startswith("XMS[") and model == "sg13_lv_pmos":
            # The trim's tap switches: every terminal between vss and vout (taps near
            # 1.0 V, gate from the decoder on vout, body at vout), within the LV rating.
            p = params(line)
            assert {"w", "l", "ng", "m"} <= set(p), f"{line}: missing w, l, ng or m"
            continue
        assert "sg13_lv" not in line, f"LV core device (not rated for a 2.0 V input): {line}"
        assert model in KIT_DEVICES, line
        p = params(line)
        need = {"w", "l", "ng", "m"} if model.startswith("sg13_hv") else {"w", "l", "m"}
        assert need <= set(p), f"{line}: missing {need - set(p)}"
        if model in ("rppd", "rhigh"):
            assert "b" in p, f"{line}: {model} needs its bend count b"


def test_netlists_load_in_ngspice(netlists, tmp_path):
    """The leaf netlists and the hand-written top level load and solve with the kit's models."""
    assert shutil.which("ngspice"), "ngspice not found on PATH: this test needs it"
    k = kit()
    models = k / "libs.tech" / "ngspice" / "models"
    shutil.copy(k / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    for cell, text in netlists.items():
        (tmp_path / f"{cell}.spice").write_text(text)
    includes = "\n".join(f".include {tmp_path / cell}.spice" for cell in netlists)
    # The top level with $ROOT (which signoff fills in) set to the repository.
    top = tmp_path / "sescap.spice"
    top.write_text((REPO / "spice" / "sescap.spice").read_text().replace("$ROOT", str(REPO)))
    # The core with the reset code's select lines (sel_n32 at vss, the others at vout):
    # the decoder's netlist comes from the OpenROAD flow, not from a schematic.
    sel = " ".join("0" if j == 32 else "vout" for j in range(64))
    (tmp_path / "load.cir").write_text(f"""* the leaf netlists under the top level, at tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
{includes}
.include {top}
Vin vin 0 PWL(0 0 1u 0 11u 1.8)
Vr vref 0 1.0
Rl vout 0 1k
Ven en 0 1.2
Xdut vin vout vref 0 en {sel} sescap_core
.control
set num_threads=1
tran 20n 40u
meas tran vend find v(vout) at=39u
.endc
.end
""")
    env = dict(os.environ, PDK="ihp-sg13g2", HOME=str(tmp_path))   # the kit's .spiceinit reads PDK
    r = run(["ngspice", "-b", "load.cir"], cwd=tmp_path, env=env)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert not re.search(r"(?i)\berror\b|unknown subckt|could not find", log), log
    m = re.search(r"vend\s*=\s*(\S+)", log)
    assert m, log
    assert 1.15 < float(m.group(1)) < 1.25, log   # 1.2 V out, 1.2 mA into 1 kOhm


# ---------------------------------------------------------------- schematics

@pytest.mark.parametrize("cell", CELLS)
def test_reason_beside_each_device(cell):
    sch = (XSCHEM / f"{cell}.sch").read_text()
    devs = [i for i in instances(sch) if i["sym"].startswith("sg13g2_pr/")]
    assert devs
    notes = texts(sch)
    for d in devs:
        name = d["attrs"]["name"]
        near = [t for t, x, y in notes if t.startswith(f"{name}: ")
                and ((x - d["x"]) ** 2 + (y - d["y"]) ** 2) ** 0.5 < BESIDE]
        assert len(near) == 1, f"{cell}: {name} has {len(near)} reason texts beside it"
        assert len(near[0]) > len(name) + 20, f"{cell}: {name}'s reason is too short: {near[0]!r}"


@pytest.mark.parametrize("cell", CELLS)
def test_device_pins_meet_wires(cell):
    """Every pin of a kit device ends on a wire: the schematic is drawn, not a grid of labels."""
    sch = (XSCHEM / f"{cell}.sch").read_text()
    on_wire = wire_points(sch)
    for d in instances(sch):
        sym = d["sym"].removeprefix("sg13g2_pr/").removesuffix(".sym")
        if sym not in PINS:
            continue
        for pin, (dx, dy) in PINS[sym].items():
            px, py = pin_at(dx, dy, d["rot"], d["flip"])
            where = (round(d["x"] + px), round(d["y"] + py))
            assert where in on_wire, f"{cell}: {d['attrs']['name']} pin {pin} at {where} is on no wire"


@pytest.mark.parametrize("cell", CELLS)
def test_kit_symbol_pins_as_assumed(cell):
    """PINS above matches the kit's symbols (the wire test reads pins from it)."""
    symdir = kit() / "libs.tech" / "xschem" / "sg13g2_pr"
    for sym, pins in PINS.items():
        text = (symdir / f"{sym}.sym").read_text()
        for name, (dx, dy) in pins.items():
            m = re.search(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=" + name + r" ", text, re.M)
            assert m, f"{sym}: pin {name} not found"
            x1, y1, x2, y2 = (float(v) for v in m.groups())
            assert ((x1 + x2) / 2, (y1 + y2) / 2) == pytest.approx((dx, dy)), f"{sym} pin {name}"
