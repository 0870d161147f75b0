# Sescap

Sescap is a capacitor-less low-dropout regulator for IHP SG13G2, at transistor level.
It supplies the 1.2 V analog rail of a sensor readout chip with 0 to 5 mA from a 1.5 to
2.0 V input, is stable with only 100 pF of on-chip rail capacitance, and draws at most
40 uA at no load. Its one idea is pulse-boosted class-AB slewing: a high-pass network
turns a fast output edge into a pulse that drives the error amplifier's class-AB output,
so the pass gate slews with no standing current. Every other block is plain: a
symmetrical OTA with an NMOS input pair, an sg13_hv PMOS pass device with an rppd
divider (5/6 at the reset code, trimmed over 64 taps) and Miller compensation on
cap_cmim, a constant-gm bias with start-up, and the trim's decoder, synthesised from
SystemVerilog onto the kit's sg13g2 cells through the OpenROAD flow.

```
               en (1.2 V logic)
                │
          ┌─────▼──────┐ en_v, enb_v ┌─────────────┐ ib_ea, ib_hp, ib_lim, ib_rel, nb
 vin ──┬──┤ sescap_en  ├────────────►│ sescap_bias ├──────► every block's bias
       │  │ level shift│             │ const-gm,   │
       │  │ gate pull-up             │ start-up    │
       │  └─────┬──────┘             └─────────────┘
       │        │ gate to vin    trim[5:0] ─► sescap_trim: decoder,
       │        │ while off                    │  sg13g2 cells on vout
       │        │                              │ sel_n[63:0], one-cold
       │  ┌─────┴──────┐  out   gate ┌─────────▼───┐
       ├──┤ sescap_ea  ├──[probe]───►│ sescap_pass ├──┬──── vout ──┬── rail: 100 pF cmim
       │  │ OTA, class-│◄───── fb ───┤ PMOS, 5/6 + │  │             │   + sink
       │  │ AB, boosts │             │ 64 taps, Cc │  │             │
       │  └──▲─────▲───┘             └─────────────┘  │             │
 vref─[10k]──┘     │ vhp  ┌────────────┐              │             │
       │           └──────┤ sescap_hpf │◄─────────────┤             │
       │                  │ Cf, Rf, Mn ├── vhp ─┐     │             │
       │                  └────────────┘        ▼     │             │
       │  ┌─────────────┐             ┌─────────────┐ │             │
       └──┤ sescap_ilim ├─► into gate │ sescap_rel  ├─┴── sink ─────┘
          │ replica vs  │             │ vhp sensor, │
          │ vref / R    │             │ fb/ref level│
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

- `sescap_en`, the enable: a static function of `en` (1.2 V logic, into gates only) and
  the input, with no state of its own (design review F1): a first stage of N1 (gate `en`)
  against R1, a 35 MOhm rhigh pull-up whose body is the input (to be
  drawn over an n-well), then two inverters on
  the input, whose outputs switch the bias off (its start-up pull-up XS1 itself switched,
  p held at the input, n1 and s at vss) and, through PU, pull the pass gate to the input.
  A MOS pull-up could not win ten times over N1's leakage from 0.6 V of input (review G1;
  design notes, 34). In the full run: with `en` low the regulator draws 0.46 to 51.6 nA
  over the corners, 2.38 nA at tt; with `en` low and the input ramped up and down the
  rail stays at most 67.4 mV high on 100 us and 10 ms ramps and 112.8 mV on 10 us ramps;
  swept slowly, `en` turns the output on at 0.53 to 0.72 V and off at 0.46 to 0.58 V,
  once each way; R1 draws 51 nA at tt while on.
- `sescap_ilim`, the over-current limit: a replica (1/640 of the pass device) into an
  rppd resistor, compared with `vref` at a gate; above it the excess flows into a diode
  copied 64 times into the pass gate. Onset 7.5 to 10.5 mA, 9.1 to 11.7 mA in a 1 Ohm
  short, so the threshold rests on rppd and `vref`, not on the bias current.
- `sescap_rel`, the release path: a slope term and a level term. The slope term, a
  sensor on `vhp` against 1.3 times its rest current, drives a sink from `vout` to
  `vss` (up to about 0.5 mA) through a pair on `fb` and `ref` that passes it only while
  the output is above its level. The level term, a pair on `fb` and `ref` whose mirror
  trips at n Ut ln 2 (35 mV above the settled output at tt, at any trim code), holds a
  sink of its own (about 1 mA at 25 mV past the trip) while the output stands high,
  starts the slope term's sink with it, and lets go as the output returns. Together they
  hold every release of 0.5 to 5 us, to 50 uA or to no load, at codes 0, -32 and +31,
  at or under 1.319 V at every corner (1.381 V with the slope term alone; design notes,
  16 and 39); 0.29 uA (the sensor) and 0.46 uA (the level term) at rest at tt.

The output trim, `trim[5:0]`, a static two's complement code from the chip's 1.2 V
logic (-32 to +31, 0 the reset code), moves the output in 64 steps of about 1.25 mV:

- `sescap_pass`'s divider is 36 equal main units (rppd 1 x 5.07 um) with a fine string
  of 64 short units (rppd 10 x 1.38 um, 1/32 of a main unit each) in place of one main
  unit at the 5/6 point; an sg13_lv PMOS switch (2/0.13 um, its well at `vout`) joins
  the selected tap to `fb`, a gate, so no switch carries DC. Code 0 selects the tap at
  5/6, today's ratio, so the untrimmed output row is met as it was.
- `sescap_trim` (`rtl/sescap_trim.sv`) turns the code into 64 one-cold select lines;
  it is static CMOS on the rail it trims, with no clock and no antenna diode, taken
  through the OpenROAD flow (`flow/`, `make flow`) to a routed block of 99 cells.
  Until the rail passes 0.2 to 0.6 V every line follows `vout` and every switch is off,
  so `fb` rests low and the regulator starts as with a fixed divider.
- The regulator's transient benches run the decoder's routed gate netlist in Icarus
  through ngspice's d_cosim; the operating-point and AC benches, `iq` and the start-up
  benches run it at transistor level on the kit's cell SPICE (datasheet, section
  "Trim"). The `trim_search` bench finds, for each of 30 mismatch samples at each
  corner, the code that brings the output closest to 1.200 V at 2.5 mA, by bisection
  in a register of its own, and reads the output at 0 and 5 mA.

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

From the full run: `.ci/run` on a fresh clone of commit e0245e8, 2026-12-25 (`make
test`: the decoder's flow, `signoff run signoff/core.toml`, then `signoff run
signoff/sescap.toml`; its
`build/signoff/sescap/spec/values.csv` and `table.md`), the run that made every figure
below unless a row says otherwise. `sescap_ea` and `sescap_hpf` are simulated as
extracted from their layouts (Magic, capacitance only); `sescap_bias`, `sescap_pass`,
`sescap_en`, `sescap_ilim` and `sescap_rel` from their schematics, so the sign-off's own
table calls every row "met on the schematic"; the decoder runs as the datasheet's
section "Trim" lists. The output voltage is mean -/+ 3 sigma of 50 mismatch samples at
each corner and load, at the reset code (untrimmed).

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| vout, 0 and 5 mA, mean -/+ 3 sigma, untrimmed | 1.164 to 1.236 V | 1.1934 to 1.2105 V (0 mA) | 1.1914 V (ss_cold, 5 mA), 1.2115 V (ff_hot, 0 mA) | met |
| vout trimmed at 2.5 mA, read at 0 and 5 mA, 30 mismatch samples (issue 12) | within 2 mV of 1.200 V | 1.10 mV | 1.35 mV (ss_hot) | met |
| iq, no load | at most 40 uA (tt) | 39.2 uA | | met |
| pm at 0, 50 uA and 5 mA | at least 45 deg | 56.2 deg (0 mA) | 51.1 deg (ff_hot, 0 mA) | met |
| pm at no load, trim codes -32 and +31 | at least 45 deg | 54.9 deg (-32) | 49.8 deg (ff_hot, -32) | met |
| trim range each way, largest step, at 2.5 mA | at least 36 mV, at most 1.5 mV | 38.7 mV, 1.33 mV | 38.1 mV (ss_hot), 1.36 mV (ff_cold) | met, monotonic at every corner |
| undershoot, 50 uA to 5 mA, 500 ns | at most 250 mV | 116.8 mV | 143.7 mV (ss_hot) | met |
| overshoot, 5 mA to 50 uA, 500 ns | at most 250 mV | 69.4 mV | 78.1 mV (ss_hot) | met (98.1 and 106.2 mV with the slope term alone, 167.4 and 197.7 mV before the release path) |
| psr at 10 kHz, 5 mA | at least 30 dB | 35.0 dB | 32.7 dB (ss_hot) | met |
| line, 2.0 to 1.5 V at 5 mA | at most 12 mV | 2.55 mV | 2.96 mV (ss_cold) | met |
| settle, 10 us input ramp, 0 and 5 mA | at most 50 us | 11.5 us (0 mA) | 14.4 us (ss_cold, 0 mA) | met |
| model undershoot error (model against the transistors) | at most 25 % | 5.3 % | 7.7 % (ff_hot) | met |
| undershoot at tt (stretch) | at most 120 mV | 116.8 mV | | met |
| output noise, 100 Hz to 100 kHz (stretch) | at most 60 uVrms | 28.1 uVrms | | met, the model through its own loop (whole regulator's `.noise` 28.1) |
| ring after either load edge (review D1) | at most 25 mV | 16.4 mV | 18.2 mV (ff_hot) | met |
| the same, 10 mismatch samples at ss_hot and ff_hot (review F2) | at most 25 mV | | 22.6 mV (ff_hot) | met (30 to 35 mV in 9 of 20 before the level term) |
| psr floor, 10 Hz to 100 MHz at 5 mA (review D1) | at least 0 dB | -0.77 dB | -0.87 dB (ff_hot) | **missed** (pending, three attempts: design notes 10) |
| boost path at rest, 1 MHz, 30 mismatch samples (review D4) | at most 15 uS | | 0.040 uS (ss_cold) | met |
| boost path at rest, equivalent capacitance (review D4) | at most 2 pF | | 0.27 fF (ss_cold) | met |
| rail peak after either edge of the step (review E1) | at most 1.320 V | 1.2703 V | 1.2778 V (ss_hot) | met (1.34 to 1.40 V before the release path) |
| the same, 10 mismatch samples at ss_hot and ff_hot | at most 1.320 V | | 1.2847 V (ss_hot) | met |
| release to no load: peak, undershoot (review E1) | 1.320 V, 250 mV | 1.2709 V, 153.7 mV | 1.2782 V, 193.2 mV (ss_hot) | met |
| release to no load: ring (review E1) | at most 25 mV | 16.6 mV | 18.4 mV (ff_hot) | met (68.5 to 90.3 mV with the slope term alone) |
| releases of 0.5 to 5 us, 5 mA to 50 uA and to 0, codes 0, -32, +31: peak (review F2, G3) | at most 1.320 V | 1.3119 V | 1.3184 V (ss_hot, +31, 0.5 us) | met (1.381 V with the slope term alone) |
| the same releases: ring (review F2) | at most 25 mV | 30.0 mV | 32.3 mV (ff_hot, -32, 5 us to 0) | **missed** after 5 us releases to no load (pending, three attempts: design notes 39); at most 21.0 mV after 0.5 to 2 us |
| the level term's trip above the settled output (review G3) | 40 to 50 mV | 35.0 mV | 27.4 mV (ss_cold), 42.1 mV (ff_hot) | **missed** (pending: n Ut ln 2 spans more than the band; design notes 39) |
| the level term's supply current at rest (review G5) | at most 0.6 uA (tt) | 0.46 uA | | met |
| start-up's peak, 10 us and 100 us input ramps (review E2) | at most 1.320 V | 1.2517 V (10 us, 0 mA) | 1.2843 V (ff_hot, 10 us, 0 mA) | met |
| input current with en low | 100 nA; 10 nA at tt | 2.69 nA | 52.4 nA (ff_hot) | met |
| rail with en low (0, 0.3 V), trim at all ones, input ramped in 100 us and 10 ms (review F1, G4) | at most 0.100 V | 41.7 mV | 67.4 mV (ff_hot) | met (0.66 to 0.70 V with the latch) |
| the same, 10 us ramps (review G2) | at most 0.300 V | 88.5 mV | 112.7 mV (ff_hot) | met |
| en swept up, down: where the output turns on, off; crossings of 0.6 V | at most 0.9 V, at least 0.3 V; 2 | 0.619 V, 0.521 V; 2 | 0.719 V (ss_cold), 0.457 V (ff_hot); 2 | met |
| the enable's current while on | at most 100 nA | 51.4 nA | 87.2 nA (ff_hot) | met |
| decoder's slack, slow and fast corners, 5 % derate | at least 0 | 18.6, 19.4 ns | (no corner) | met |
| start from en: settle, peak | 50 us, 1.320 V | 6.9 us, 1.2307 V | 8.5 us (ss_hot), 1.2382 V (ff_hot) | met |
| limit's onset (output 2 % low) | at least 6.5 mA | 8.96 mA | 7.52 mA (ss_hot); 7.23 mA over 10 samples | met |
| input current in a 1 Ohm short | at most 15 mA | 10.27 mA | 11.72 mA (ff_cold); 12.13 mA over 10 samples | met |
| after the short: back within 2 %, peak | 50 us, 1.320 V | 6.1 us, 1.2383 V | 8.2 us (ss_cold), 1.2466 V (ff_hot) | met |

The sign-off table gives every corner's least and greatest figure; the datasheet gives
each of these rows with its corners, and what is not met with its reason.

No-load current over the corners (`signoff sim signoff/sescap.toml iq --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`, 2026-12-25, the tree of e0245e8; the row holds at tt
only): 39.20 uA (tt), 32.93 (ss_cold), 37.42 (ss_hot), 41.14 (ff_cold), 47.23 uA
(ff_hot). The divider draws 24 uA of it at tt (21.8 to 27.2 uA over the corners,
`pass_dc`); the limit adds 0.65 uA and the release path's sensor 0.29 uA at tt (runs of
2026-12-24) and its level term 0.46 uA (`rel_trip`), the enable's R1 51 nA and the
decoder 7.7 nA (the same runs of iq).

At ten crossing corners inside the specification's ranges that the five do not pair
(slow at 2.0 V, fast at 1.5 V, each process with the other passives, typical at both
temperatures and both input ends; `make crossings`, outside CI, 2026-12-25, before the
release path's level term) every row that the five corners met was met, and the two
pending misses of that tree stayed within the five corners' figures; with the level
term only `dc`, `iq`, `load_step`, `psr` and `line` were run there, each row met but the
pending PSR floor, and `loop` at x_ss_cold_2v0 after the repair of design notes 41:
[docs/crossings.md](docs/crossings.md).

Output impedance (`signoff sim signoff/sescap.toml zout --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=50e-6,5e-3`, 2026-12-24, before the limit,
enable and release path; no row reads it): at 5 mA a broad maximum of 38 to 47 Ohm at 7
to 10 MHz, 0.04 to 0.07 Ohm at 10 Hz; at 50 uA 589 to 876 Ohm near 1 MHz, 0.8 to 1.7 Ohm
at 10 Hz.

The core's run ends `SIGNOFF PASS`, the regulator's `SIGNOFF OPEN`: everything that
failed is on `signoff/pending`, which CI prints: the PSR floor, the ring after 5 us
releases to no load and the level term's trip band (each missed after three recorded
attempts), the undershoot's 1.5 to 1.6 mV over the drawn core's, the plan's boost budget
(missed by design while the undershoot row it serves is met), the
decoder's d_cosim bridges that lose a code whose bits switch picoseconds apart (design
notes 38), and the drawing of the remaining leaves, not done yet. Planted faults, each
caught in its run's `faults` check: a Miller capacitor drawn with one unit instead of
four (`tests/cases/fault_miller_cap_one_unit.patch`; the ring row fails), the divider's
five top units drawn 0.57 um long instead of 5.07 um
(`tests/cases/fault_divider_digits_swapped.patch`; the output at the reset code,
`vout_reset`, fails at every corner), two adjacent taps' select lines exchanged in the
decoder's RTL (`tests/cases/fault_trim_adjacent_swap.patch`; the decoder's testbench row
fails), the limit's replica drawn ten times too wide
(`tests/cases/fault_ilim_replica_ten_wide.patch`; the onset row fails at every corner),
the top of the enable's pull-up string R1 wired to vss
(`tests/cases/fault_en_pullup_to_vss.patch`; the enable reads en as high, and the
off-current row fails at every corner), an input-pair finger wired to the other side in the amplifier's layout
(`tests/cases/fault_input_finger_crossed.patch`; LVS refuses it), and the two
measurement faults of the second plan review. The review of every finding is in
`docs/review.md`; each design failure met so far, with its cause and fix, in
`docs/design-notes.md`.

## Schematics

The seven leaves, rendered by `make schematic-png`:

![sescap_ea](docs/sescap_ea-schematic.png)
![sescap_hpf](docs/sescap_hpf-schematic.png)
![sescap_pass](docs/sescap_pass-schematic.png)
![sescap_bias](docs/sescap_bias-schematic.png)
![sescap_en](docs/sescap_en-schematic.png)
![sescap_ilim](docs/sescap_ilim-schematic.png)
![sescap_rel](docs/sescap_rel-schematic.png)

## Commands

    make              the drawn core's sign-off and the regulator's, at every corner
    make test         what CI runs (.ci/run): Python packages, pytest, the netlists, the
                      layouts, both sign-off runs and the pending list; fails on
                      SIGNOFF FAIL or ERROR in either
    make netlist      the leaves' netlists from the xschem schematics, build/netlist/
    make layout       the drawn blocks' GDS from layout/*.tcl, build/gds/ (Magic)
    make flow         the trim's decoder through the OpenROAD flow, build/flow/ (about
                      a minute); make netlist runs it and writes the decoder's netlists
    make trim-tb      the decoder's self-checking testbench in Icarus, RTL and routed gates
    make datasheet-png   the datasheet's curves in docs/, from the last full run
                      (tools/datasheet_plots.py; not run by CI)
    make schematic-png, make layout-png   the PNGs in docs/

`.ci/run` on a fresh clone with an empty HOME, with the project's shared folder beside
it, took 28 min 21 s on this machine (8 cores, nothing else running) on 2026-12-25
(commit e0245e8, with the release path's level term), making its Python environment and
the decoder's flow (about a minute) first (one measurement, not a timed test): pytest
53 s, the core's sign-off about 20 s, the regulator's rows 23 min 53 s and its seven
planted faults 2 min 7 s (each aimed at a short row: the ring on the load step, the
untrimmed output without mismatch, the off current, the limit's onset, the decoder's
testbench, two pytest cases). The longest items, in CPU time summed over their runs
(the run folders' times): the 510 `dc` runs (about 36 min at 4.2 s each), the five
`model` benches (26 min, up to 6 min each: their own loop and step runs), the trim
search's 150 bisections (25 min, about 10 s each), the 120 `release_edges` cases
(19 min), the 30 `loop` runs (16 min, up to 1 min each with the decoder at transistor
level), the 10 `startup` runs (10 min) and `en_ramp`'s 30 (10 min); the run keeps 8
jobs busy for most of the rows' 24 minutes. The same command on commit de84180
(the same circuits; `dc` 40 us and `startup_slow` 160 us long) took 29 min 24 s, that
of 31df8b6 (e0245e8's circuits and benches but for the loop deck's rshunt) 30 min 56 s,
over the 30 minutes, with every bench about a tenth slower than in e0245e8's run; `dc`
then starts from the operating point with the input present instead of ramping it (8 us
a run instead of 30), and the run of b363a52 took 26 min 40 s (the regulator's rows 22 min 33 s, the faults 1 min 41 s; the same three rows open, every fault caught). That of 4b9fbcf, before the level term, took 26 min 33 s. The crossing corners are a make
target outside CI (`make crossings`; `docs/crossings.md`).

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
- ngspice 45 with its d_cosim bridge to Icarus (`ivlng`), xschem, Magic and the IHP
  SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default); Icarus Verilog (`iverilog`,
  `vvp`); the OpenROAD flow at `$FLOW_HOME` (`/opt/orfs/flow` by default) with yosys,
  openroad and klayout on PATH, for the decoder; Python with the klayout module (`$PYTHON_EXE`, else `python3`) for the GDS
  fix and the layout PNGs; `rsvg-convert` (Debian's librsvg2-bin) for the schematic PNGs.
- Python 3.11 with `venv`; `make` installs the pinned packages of `requirements.txt`
  into `build/venv`.

## Layout of the repository

| path | what |
|---|---|
| `xschem/` | the seven leaves as drawn xschem schematics, the design source (no program writes them), with the reason for each size beside each device; their symbols |
| `layout/` | the drawn blocks, one Magic Tcl script each, placing the kit's device generators |
| `rtl/sescap_trim.sv` | the trim's decoder in synthesisable SystemVerilog: the code trim[5:0] to 64 one-cold select lines |
| `flow/` | the decoder's OpenROAD flow configuration (platform ihp-sg13g2): `config.mk`, the SDC and the flow's hooks; `make flow` writes under `build/flow/` |
| `sim/` | the decoder's wrappers for simulation only: scalar ports for ngspice's d_cosim, and the trim search's successive-approximation register |
| `spice/sescap.spice` | the top level, hand-written: `sescap_core` (every analog block, with the loop probe at the pass gate), `sescap` (the core and the decoder at transistor level) and `sescap_dsim` (the decoder through d_cosim, `spice/sescap_trim_dsim.spice`) |
| `benches/` | one ngspice deck a row (`dc`, `iq`, `loop`, `load_step`, `psr`, `line`, `startup`, `boost_rest`; `load_step_zero`, `startup_slow`, `iq_off`, `enable`, `en_ramp`, `en_sweep`, `ilim_onset`, `ilim_short`), the shared rail load `rail.inc`, the logic drivers `drivers.inc` (the kit's sg13g2_inv_1), `zout`, the drawn core's `ea_alone` and `hpf_tau`, and the block benches `ea_gain`, `boost_ramp`, `pass_dc`; `model/`, the model bench's block decks |
| `sescap/` | the measurement code the benches' post steps run (`python -m sescap.measure BENCH`); the model `model.py` and its bench `model_bench.py` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list; `crossings.toml`, `crossings-core.toml` and `crossings.corners.toml`, the crossing corners run by `make crossings` outside CI |
| `tools/` | the netlister and PNG renderers of the schematics, the GDS fix (EXTBlock over rppd), the layout renderer, the datasheet's curve script, the crossing runs' table `crossings.py`, and the decoder's tools: its testbench runner `trim_tb.sh`, the flow's figures `flow_figures.py` and the routed netlist's converter to ngspice `verilog_to_spice.py` |
| `tests/` | pytest; `tests/cases/` holds the inputs written here (decks of ideal elements, planted patches) |
| `docs/` | the datasheet, the review table, the design notes, the crossing runs (`crossings.md`), the datasheet's curves (generated by `make datasheet-png`) and the schematic and layout PNGs (generated by `make schematic-png` and `make layout-png`) |
