# Sescap

Sescap is a capacitor-less low-dropout regulator for IHP SG13G2, at transistor level.
It supplies the 1.2 V analog rail of a sensor readout chip with 0 to 5 mA from a 1.5 to
2.0 V input, is stable with only 100 pF of on-chip rail capacitance, and draws at most
40 uA at no load. Its one idea is pulse-boosted class-AB slewing: a high-pass network
turns a fast output edge into a pulse that drives the error amplifier's class-AB output,
so the pass gate slews with no standing current. Every other block is plain: a
symmetrical OTA with an NMOS input pair, an sg13_hv PMOS pass device with an rppd
divider (5/6) and Miller compensation on cap_cmim, and a constant-gm bias with start-up.

```
               en (1.2 V logic)
                │
          ┌─────▼──────┐ en_v, enb_v ┌─────────────┐ ib_ea, ib_hp, ib_lim, ib_rel
 vin ──┬──┤ sescap_en  ├────────────►│ sescap_bias ├──────► every block's bias
       │  │ level shift│             │ const-gm,   │
       │  │ gate pull-up             │ start-up    │
       │  └─────┬──────┘             └─────────────┘
       │        │ gate to vin while off
       │  ┌─────┴──────┐  out   gate ┌─────────────┐
       ├──┤ sescap_ea  ├──[probe]───►│ sescap_pass ├──┬──── vout ──┬── rail: 100 pF cmim
       │  │ OTA, class-│◄───── fb ───┤ PMOS, 5/6,  │  │             │   + sink
       │  │ AB, boosts │             │ Cc, Rz, Cz  │  │             │
       │  └──▲─────▲───┘             └─────────────┘  │             │
 vref─[10k]──┘     │ vhp  ┌────────────┐              │             │
       │           └──────┤ sescap_hpf │◄─────────────┤             │
       │                  │ Cf, Rf, Mn ├── vhp ─┐     │             │
       │                  └────────────┘        ▼     │             │
       │  ┌─────────────┐             ┌─────────────┐ │             │
       └──┤ sescap_ilim ├─► into gate │ sescap_rel  ├─┴── sink ─────┘
          │ replica vs  │             │ vhp sensor, │
          │ vref / R    │             │ fb/ref pair │
          └─────────────┘             └─────────────┘              (all blocks: vss)
```

The boost in `sescap_ea` is a current-mode dead zone: two sensors mirror the
high-pass network's diode from `vhp` against threshold currents; only the excess (a
rise) or the shortfall (a dip) flows into a diode that a boost device copies 4 (rise)
or 5 (dip) times into the pass gate (the dip boost peaks at 5 to 13 uA out of it over
the corners, `boost_ramp`). Its gain is held that low on purpose: at 18 to 20 times it
rang at 20 MHz with the gate and the rail (review D1, design notes 8). At rest the boost
carries under 0.04 uA and adds under 0.04 uS to the loop at 1 MHz in every one of 30
mismatch samples at the three corners where its dead zone is narrowest (rows
`boost_rest_gb` and `boost_rest_cb`). The Miller capacitor (8 pF) has Rz = 3.7 kOhm in
series for the no-load margin and Cz = 8 pF across Rz, which damps the gate-rail pair
above about 5 MHz.

Three plain blocks make it a part that a chip can switch off and short without harm,
and keep the rail at or under 1.320 V for the sg13_lv circuits it feeds:

- `sescap_en`, the enable: `en` (1.2 V logic, into gates only) sets a latch on the input
  whose outputs switch the bias off (its start-up pull-up XS1 itself switched, p held at
  the input, n1 and s at vss) and pull the pass gate to the input; the off state's inverse
  of `en` is made by an inverter on `vout`, so nothing draws static current in either
  state. With `en` low the regulator draws 0.5 to 56 nA over the corners, 2.1 nA at tt.
- `sescap_ilim`, the over-current limit: a replica (1/640 of the pass device) into an
  rppd resistor, compared with `vref` at a gate; above it the excess flows into a diode
  copied 64 times into the pass gate. Onset 7.5 to 10.5 mA, 9.1 to 11.7 mA in a 1 Ohm
  short, so the threshold rests on rppd and `vref`, not on the bias current.
- `sescap_rel`, the release path: a sensor on `vhp` against 1.3 times its rest current;
  its excess, steered by a pair on `fb` and `ref` so that it acts only while the output
  is above its level, drives a sink from `vout` to `vss` (up to about 0.5 mA). It draws
  0.29 uA at rest; it holds the release of the specification's step under 1.31 V at
  every corner (1.34 to 1.40 V before; design notes, 16).

The error amplifier and the high-pass network are drawn in Magic (`layout/*.tcl`) and
simulated as extracted inside the regulator; the bias, the pass device, the enable, the
limit and the release path are not drawn yet and are simulated from their schematics.

| block | drawn | area | DRC | LVS | own row (signoff/core.toml) |
|---|---|---|---|---|---|
| `sescap_ea` | `layout/sescap_ea.tcl`: input pair XM1/XM2 in common centroid (1 2 2 1) with dummies, loads and copies interdigitated (6 5 3 4 5 6 4 3 6 5), NMOS mirror 7 8 8 7, boost sensors at the east edge facing the HPF's diode | 41.5 x 45.8 um | no violation | 18 devices, 7 ports match | DC gain with out at 0.3 V, the amplifier alone: 48.1 to 48.7 dB (at least 46) |
| `sescap_hpf` | `layout/sescap_hpf.tcl`: Cf one 36.5 um cmim, Rf 14 straight rppd segments, diode with dummies at the west edge facing the amplifier | 63.8 x 41.8 um | no violation | 3 devices, 4 ports match | time constant, the network alone: 454 to 602 ns (420 to 680) |

![sescap_ea layout](docs/sescap_ea-layout.png)
![sescap_hpf layout](docs/sescap_hpf-layout.png)

## Results

The datasheet, with every row's source and run, the curves and the model's agreement
with the transistors at each corner: [docs/datasheet.md](docs/datasheet.md).

From `make test` on 2026-12-24 (`.ci/run` on a fresh clone: `signoff run
signoff/core.toml`, then `signoff run signoff/sescap.toml`, the run that made every
figure below unless a row says otherwise; `build/signoff/sescap/spec/values.csv` and
`table.md`). `sescap_ea` and
`sescap_hpf` are simulated as extracted from their layouts (Magic, capacitance only),
`sescap_bias` and `sescap_pass` from their schematics; the sign-off's own table calls
such a row "met on the schematic" since not every block is extracted. The output
voltage is mean -/+ 3 sigma of 50 mismatch samples at each corner and load.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| vout, 0 and 5 mA, mean -/+ 3 sigma | 1.164 to 1.236 V | 1.1935 to 1.2102 V (0 mA) | 1.1915 V (ss_cold, 5 mA), 1.2111 V (ff_hot, 0 mA) | met, drawn core extracted |
| iq, no load | at most 40 uA (tt) | 37.6 uA | | met, drawn core extracted |
| pm at 0, 50 uA and 5 mA | at least 45 deg | 56.7 deg (0 mA) | 51.3 deg (ff_hot, 0 mA) | met on the extracted core |
| undershoot, 50 uA to 5 mA, 500 ns | at most 250 mV | 115.2 mV | 142.1 mV (ss_hot) | met on the extracted core |
| overshoot, 5 mA to 50 uA, 500 ns | at most 250 mV | 167.4 mV | 197.7 mV (ss_hot) | met on the extracted core |
| psr at 10 kHz, 5 mA | at least 30 dB | 35.1 dB | 32.7 dB (ss_hot) | met on the extracted core |
| line, 2.0 to 1.5 V at 5 mA | at most 12 mV | 2.54 mV | 2.96 mV (ss_cold) | met, drawn core extracted |
| settle, 10 us input ramp, 0 and 5 mA | at most 50 us | 10.3 us (0 mA) | 13.1 us (ss_cold, 5 mA) | met, drawn core extracted |
| model undershoot error (model against the transistors) | at most 25 % | 4.0 % | 6.2 % (ff_hot) | met, model against the extracted core |
| undershoot at tt (stretch) | at most 120 mV | 115.2 mV | | met on the extracted core |
| output noise, 100 Hz to 100 kHz (stretch) | at most 60 uVrms | 28.0 uVrms | | met, model from `.noise` (whole regulator's `.noise` 28.0) |
| ring after either load edge (project row, review D1) | at most 25 mV | 5.6 mV | 15.2 mV (ff_hot) | met on the extracted core |
| psr floor, 10 Hz to 100 MHz at 5 mA (project row, review D1) | at least 0 dB | -0.70 dB | -0.79 dB at 7.1 MHz (ff_hot) | **missed** (pending, three attempts: design notes 10) |
| boost path at rest, 1 MHz, 30 mismatch samples (project row, review D4) | at most 15 uS | | 0.038 uS (ss_cold) | met on the extracted core |
| boost path at rest, equivalent capacitance (project row, review D4) | at most 2 pF | | 0.27 fF (ss_hot) | met on the extracted core |

The sign-off table gives every corner's least and greatest figure.

No-load current over the corners (`signoff sim signoff/sescap.toml iq --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`, 2026-12-24; the row holds at tt only): 37.6 uA (tt),
31.7 (ss_cold), 35.5 (ss_hot), 39.9 (ff_cold), 44.5 uA (ff_hot). The divider draws 24 uA
of it at tt (21.8 to 27.2 uA over the corners, `pass_dc`).

Output impedance (`signoff sim signoff/sescap.toml zout --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=50e-6,5e-3`, 2026-12-24; no row reads it):
at 5 mA a broad maximum of 38 to 47 Ohm at 7 to 10 MHz, 0.04 to 0.07 Ohm at 10 Hz; at
50 uA 589 to 876 Ohm near 1 MHz, 0.8 to 1.7 Ohm at 10 Hz. The first cut peaked at 80 to
98 Ohm near 20 MHz at 5 mA.

Start-up, read from the waveforms of the full run's `startup` runs (no row reads it):
while the input ramps, the output rises past its final level to 1.240 V (tt, no load)
and 1.246 to 1.250 V at ff_cold and ff_hot, 1.200 to 1.206 V at the slow corners, and
settles once the ramp ends; the first cut's schematic gave the same 1.251 V at ff_hot
(a run of its netlists through `startup`). The line run's output moves by at most
2.96 mV, stepping by about 1 mV at the ramp's start and end.

The core's run ends `SIGNOFF PASS`, the regulator's `SIGNOFF OPEN`: everything that
failed is on `signoff/pending`, which CI prints: the PSR floor (missed after three
recorded attempts), and the plan's boost budget, which is missed by design while the
undershoot row it serves is met. Planted faults, each caught in its run's `faults`
check: a Miller capacitor drawn with one unit instead of four
(`tests/cases/fault_miller_cap_one_unit.patch`; the pm row fails at every corner), the
divider's top unit drawn 38.1 um long instead of 31.8 um, the model's circuit fault
(`tests/cases/fault_divider_digits_swapped.patch`; the vout row fails at every corner
and load, and the divider ratio the model reads falls from 0.8333 to 0.8069), an
input-pair finger wired to the other side in the amplifier's layout
(`tests/cases/fault_input_finger_crossed.patch`; LVS refuses it), and the two
measurement faults of the second plan review. The review of every finding is in
`docs/review.md`; each design failure met so far, with its cause and fix, in
`docs/design-notes.md`.

## Schematics

The four leaves, rendered by `make schematic-png`:

![sescap_ea](docs/sescap_ea-schematic.png)
![sescap_hpf](docs/sescap_hpf-schematic.png)
![sescap_pass](docs/sescap_pass-schematic.png)
![sescap_bias](docs/sescap_bias-schematic.png)

## Commands

    make              the drawn core's sign-off and the regulator's, at every corner
    make test         what CI runs (.ci/run): Python packages, pytest, the netlists, the
                      layouts, both sign-off runs and the pending list; fails on
                      SIGNOFF FAIL or ERROR in either
    make netlist      the leaves' netlists from the xschem schematics, build/netlist/
    make layout       the drawn blocks' GDS from layout/*.tcl, build/gds/ (Magic)
    make datasheet-png   the datasheet's curves in docs/, from the last full run
                      (tools/datasheet_plots.py; not run by CI)
    make schematic-png, make layout-png   the PNGs in docs/

`.ci/run` on a fresh clone with an empty HOME took 12 min 28 s on this machine (8 cores)
on 2026-12-24 (commit 44e6758; 13 min 56 s for the commit before), making its Python environment first (one measurement, not a timed
test); the core's sign-off takes about 20 s, the regulator's rows about 5 min (most of
it the `model` bench at five corners, each with its own block benches and 30 mismatch
runs, and the 500 `dc` mismatch runs), and its planted faults about 8 min.

While designing, `signoff sim signoff/sescap.toml BENCH --corner tt` (or
`make sim BENCH=load_step CORNER=tt`) runs one bench at one corner;
`signoff extract signoff/core.toml sescap_ea` runs the LVS match of a drawn block in
seconds.

## What it needs

- `signoff`, the sign-off command of this machine, on PATH. The project configures it
  (`signoff/sescap.toml`, which includes the locked rows of the specification in
  `signoff/sescap.limits.toml`, and `signoff/core.toml`, the drawn core's own) and never
  changes it. Its last line is the verdict: only `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that all that failed is on `signoff/pending`.
- ngspice 45, xschem, Magic and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by
  default); Python with the klayout module (`$PYTHON_EXE`, else `python3`) for the GDS
  fix and the layout PNGs; `rsvg-convert` (Debian's librsvg2-bin) for the schematic PNGs.
- Python 3.11 with `venv`; `make` installs the pinned packages of `requirements.txt`
  into `build/venv`.

## Layout of the repository

| path | what |
|---|---|
| `xschem/` | the four leaves as drawn xschem schematics, the design source (no program writes them), with the reason for each size beside each device; their symbols |
| `layout/` | the drawn blocks, one Magic Tcl script each, placing the kit's device generators |
| `spice/sescap.spice` | the top level, hand-written, with the loop probe at the pass gate |
| `benches/` | one ngspice deck a row (`dc`, `iq`, `loop`, `load_step`, `psr`, `line`, `startup`, `boost_rest`), the shared rail load `rail.inc`, `zout`, the drawn core's `ea_alone` and `hpf_tau`, and the block benches `ea_gain`, `boost_ramp`, `pass_dc`; `model/`, the model bench's block decks |
| `sescap/` | the measurement code the benches' post steps run (`python -m sescap.measure BENCH`); the model `model.py` and its bench `model_bench.py` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tools/` | the netlister and PNG renderers of the schematics, the GDS fix (EXTBlock over rppd), the layout renderer and the datasheet's curve script |
| `tests/` | pytest; `tests/cases/` holds the inputs written here (decks of ideal elements, planted patches) |
| `docs/` | the datasheet, the review table, the design notes, the datasheet's curves (generated by `make datasheet-png`) and the schematic and layout PNGs (generated by `make schematic-png` and `make layout-png`) |
