# Sescap datasheet

Capacitor-less low-dropout regulator for IHP SG13G2 (sg13_hv devices, rppd resistors,
cap_cmim capacitors; sg13_lv tap switches and the kit's sg13g2 cells for the trim), at
transistor level. Version of this repository's main branch, 2026-12-25.

Sescap supplies the 1.2 V analog rail of a sensor readout chip with 0 to 5 mA from a 1.5
to 2.0 V input. It needs no off-chip capacitor: it is stable with 100 pF of on-chip rail
capacitance, and draws at most 40 uA at no load at typical. A fast output edge is turned
by a high-pass network into a current pulse that boosts the error amplifier's class-AB
output, so the pass gate slews with no standing current (pulse-boosted class-AB
slewing).

Every figure below names the run that made it and is labelled by its source:

- **extracted core**: the error amplifier `sescap_ea` and the high-pass network `sescap_hpf`
  simulated as extracted from their Magic layouts (capacitance only), inside the whole
  regulator; the bias `sescap_bias`, the pass device `sescap_pass`, the enable
  `sescap_en`, the limit `sescap_ilim` and the release path `sescap_rel` are not drawn
  yet and are simulated from their schematics in the same run;
- **schematic**: every block from its xschem schematic;
- **model**: the Python model `sescap/model.py` (section "Model"), with parameters
  from block benches of the extracted core at the same corner.

The runs:

- **full run**: `.ci/run` on a fresh clone of commit e0245e8 with an empty HOME, on
  2026-12-25 (exit 0 in 28 min 21 s on an idle machine), which runs `make test`:
  pytest, the decoder's flow, `signoff run signoff/core.toml` (SIGNOFF PASS) and
  `signoff run signoff/sescap.toml` (SIGNOFF OPEN: the rows missed, the PSR floor, the
  ring after 5 us releases to no load and the level term's trip band, are on
  `signoff/pending`; every planted fault caught). Every row at every corner; the output
  voltage from 50 mismatch samples at each corner and load, the trimmed output from 30
  at each corner. Unless a figure names another run, it is from this one. The release
  path's level term is new in it; the figures of the run of e2a0dfc, before it, are
  named where they are compared.
- **crossing runs**: `make crossings`, outside CI, 2026-12-25: the short benches at ten
  corners inside the specification's ranges that the five do not pair, on the tree
  before the level term; with it a partial set (`docs/crossings.md`, section "With the
  release path's level term").
- **zout run**: `signoff sim signoff/sescap.toml zout --corner tt --at
  iload=50e-6,5e-3`, 2026-12-25, which the curve script runs (the curve of |Zout|), on
  the tree of the full run (e0245e8, with the figures of this datasheet not yet in it).

## Pins

| pin | direction | what |
|---|---|---|
| `vin` | supply | input, 1.5 to 2.0 V; the pass device's source and every block's supply |
| `vout` | output | the regulated 1.2 V rail; 100 pF of cap_cmim on it (the rail's own capacitance, not part of the cell) |
| `vref` | input | 1.0 V reference; the bench drives it through 10 kOhm, and the amplifier's input draws no DC |
| `vss` | ground | |
| `en` | input | enable, 1.2 V CMOS levels from the chip's logic: low at most 0.3 V (off), high at least 0.9 V (on); drives gates only (no static current). In the benches: at 1.2 V from the kit's `sg13g2_inv_1` on a 1.2 V logic supply of its own (1.73 kOhm high, 0.98 kOhm low, 0.08 to 0.13 ns edges at tt; `benches/drivers.inc`), except where a bench sets the logic's limits of 0.3 and 0.9 V or sweeps it (`iq_off`, `enable`, `en_ramp`, `en_sweep`): there an ideal source through 1.7 kOhm with 0.1 ns edges. Off: the bias, amplifier, boost, limit and release path draw no current and the pass gate sits at `vin` |
| `trim[5:0]` | input | output trim, a static two's complement code, -32 to +31, from the chip's 1.2 V logic (low at most 0.5 V, high at least 0.7 V in the benches); drives the gates of the decoder `sescap_trim` only, which runs on `vout`. Code 0 (all low) is the reset code: the untrimmed divider, 5/6; a higher code gives a higher output (section "Trim"). In the benches each bit comes from the kit's `sg13g2_inv_1` on the 1.2 V logic supply; every bench of the specification's rows holds code 0, `loop` and `release_edges` take the code as a parameter (release_edges at 0, -32 and +31), `trim_scan` steps -32 to +31 with the bits switching 5 ns apart (bit 0 first; design notes, 38), `en_ramp` holds all ones with en low (review G4), and the trim search's bits come from its register inside the digital model |

The top level `spice/sescap.spice` is the subcircuit `sescap vin vout vref vss en trim5
trim4 trim3 trim2 trim1 trim0` (trim[5:0], msb first). Its two parameters `lpv` and
`lpi` (default 0) are the AC magnitudes of the loop probe in series with the pass gate
(Tian's method); a user leaves them at 0. `sescap` holds the decoder at transistor level
(the OpenROAD flow's routed netlist on the kit's sg13g2 cells); `sescap_dsim`, with the
same pins, runs the same routed netlist in Icarus through ngspice's d_cosim, for
transient benches only (section "Trim": which bench runs which).

## Operating conditions

| quantity | range | note |
|---|---|---|
| input `vin` | 1.5 to 2.0 V | dropout: the pass device stays saturated at 5 mA down to 1.5 V at the slow corners |
| load | 0 to 5 mA, sink to vss | the rows step it from 50 uA to 5 mA and back with 500 ns edges; faster edges are not characterised |
| rail capacitance | 100 pF of cap_cmim (99.9 pF at tt) | the plan's on-chip rail; the loop is compensated for it |
| reference | 1.0 V through 10 kOhm | its noise and the divider's are part of the output noise |
| temperature | -40 to 85 C | |
| process corners | tt (27 C, 1.8 V), ss_cold and ss_hot (1.5 V, worst-case passives), ff_cold and ff_hot (2.0 V, best-case passives) | the five corners of the specification; cold -40 C, hot 85 C |

## The design and the reason for each value

- **Load and rail.** 0 to 5 mA is the analog rail's demand, and 100 pF of on-chip rail
  capacitance is the load the specification sets; there is no off-chip capacitor. The
  pass device's current, and with it the output pole, moves from the divider's 24 uA
  (no load) to 5 mA, about 200 times; the compensation below is chosen for both ends.
- **Supply.** 1.5 to 2.0 V in, 1.2 V out: 0.3 V of dropout at 5 mA, which sets the pass
  device's size.
- **Pass device** (`sescap_pass`, XMP): sg13_hv PMOS, 3200 um / 0.4 um in 320 fingers,
  so that 5 mA flows saturated (VSD,sat about 0.2 V) at 1.5 V in at ss_cold and ss_hot
  with the gate at about 0.6 to 0.7 V, within the amplifier's output swing. Its gate
  capacitance is about 3.6 pF.
- **Divider** (`sescap_pass`, XR1 to XR6): six equal rppd units of 8.3 kOhm (1 um x
  31.8 um), 50 kOhm in all, fb = 5/6 vout, so that 1.0 V of reference gives 1.2 V. Six
  equal units make the ratio rest on matching alone. Its 24 uA at tt (21.8 to 27.2 uA
  over the corners) is the no-load current of the pass device: it sets the no-load
  output pole, and is most of the no-load current.
- **Bias** (`sescap_bias`): a constant-gm (beta-multiplier) cell, K = 8 units and an
  rppd resistor of 240 squares, about 1.2 uA at tt (0.85 to 1.58 uA over the corners).
  The resistor is rppd like the divider, so that the amplifier's gm and the no-load
  pole track. A start-up (XS1 0.3 um / 100 um pull-up, XS2 sense, XS3 kick) starts it
  during the 10 us input ramp (the regulator settles 9.5 to 14.9 us after the ramp's
  start at every corner) and is off once it runs (at most 10 fA in XS3).
- **Error amplifier** (`sescap_ea`): a symmetrical OTA with an NMOS input pair (20 um
  / 2 um each, weak inversion, common centroid with dummies in the layout), a 2.4 uA
  tail, diode loads copied B = 1.5 times into a class-AB output (about 1.8 uA each way
  at rest) that drives the pass gate directly. The pull-down XM8 is 4 um long for the
  amplifier's own gain with the gate at 0.3 V (at least 46 dB; 48.1 to 48.7 dB
  extracted).
- **Compensation**: a Miller capacitor Cc = 8 pF (4 x 2 pF cap_cmim) from vout to the
  gate, more than twice the gate's capacitance, which with the amplifier's gm sets the
  crossover near 0.5 MHz at 5 mA. Rz = 3.7 kOhm in series with Cc adds a left-half-plane
  zero for the no-load margin at ff_hot; Cz = 8 pF across Rz shorts it above about 5 MHz
  and damps the gate and the rail there (review D1).
- **Boost** (`sescap_hpf` and the boost part of `sescap_ea`): Cf = 2 pF from vout to
  vhp, Rf = 200 kOhm (rppd, 760 squares) and a diode-connected NMOS fed with 1.2 uA
  from the bias cell; tau_hp about 0.5 us, longer than the 500 ns load edge. Two
  sensors mirror the diode from vhp against threshold currents (about 2.2 uA for a
  dip, 1.1 uA for a rise) with a dead zone of about 2 to 1 between them, so at rest the
  boost carries no current; only the shortfall (a dip) or the excess (a rise) flows
  into a diode that a boost device copies 5 (dip) or 4 (rise) times into the gate. The
  boost gain is held this low on purpose: at 18 to 20 times it rang at 20 MHz with the
  gate and the rail (design notes, 8).
- **Release path** (`sescap_rel`): the rail feeds sg13_lv circuits and must stay at or
  under 1.320 V, but the pass device lags a 5 mA release by tens of microamperes, which
  the 100 pF rail integrates to 140 to 200 mV (design notes, 16). A sensor (2 um / 5 um)
  copies the high-pass network's diode from vhp against 1.3 times its rest current
  (0.29 uA at tt); the excess is copied 400 times into
  the tail of a pair on fb and ref, which passes it to the sink only while fb is above
  ref, and 80 times more from vout to vss (up to about 0.5 mA). An rppd of 150 kOhm at
  the sink's gate spreads its onset over about 0.15 us. That slope term alone fired late
  on slow releases and let go while the output was still high: 1.381 V after a 2 us
  release at code +31 (ss_hot), and a ring of 30 to 35 mV in mismatch (design notes,
  39). The level term holds the sink while the output stands high: a pair on fb and ref
  (4 um / 2 um each) on a 0.48 uA tail from the bias's gate line nb, whose mirror (MLPA
  twice MLPB) lets fb's side win only once it carries twice ref's, fb - ref = n Ut ln 2,
  so that the trip follows the trim code and the reference. The excess is copied 10
  times into a diode and 600 times into a sink of its own (MLS, 600 um / 0.5 um, about
  1 mA at 25 mV past the trip), and twice into the slope term's tail mirror, so that
  its sink starts too; 1.2 pF from vout to the mirror's diode trips the stage early on
  a fast rise. Sensed at fb, the trip sits 35 mV above the settled output at tt, 27 to
  42 mV over the corners (n Ut ln 2 rises with temperature). Both terms only ever sink,
  and the level term is off below its trip, so neither can push charge into the rail
  or fight a recovery; 0.29 uA (the sensor) and 0.46 uA (the level term) at rest at
  tt.
- **Current limit** (`sescap_ilim`): a replica of the pass device (5 um / 0.4 um, 1/640)
  at the pass gate runs into an rppd of about 64 kOhm; an NMOS pair compares that node
  with `vref`, taken at a gate (no DC from its 10 kOhm source), on a 0.3 uA tail from
  the bias. Above the threshold the excess flows into a diode that MO copies 64 times
  into the pass gate. The threshold is about 640 vref / R: rppd and the reference, not
  the bias current, which spreads 1.86 times over the corners. The copy out-pulls the
  amplifier at full imbalance and the dip boost in a short.
- **Enable** (`sescap_en` and the bias's enable): a static function of en and the input,
  with no state of its own (design review F1). The first stage is N1 (0.5 um / 1 um, gate
  en) against R1, 16 rhigh units in series, 35 MOhm at tt (23 to 51 MOhm over the
  corners): a resistive pull-up's current falls only in proportion to the input, where a
  MOS pull-up loses 140 to 15000 times of it between 2.0 and 0.6 V of input (design notes,
  34; review G1). Over 0.6 to 2.0 V of input, with en at 0.3 V N1's leakage pulls x at
  most 2.6 % below the input (ff_hot, 0.6 V: R1 wins 37 times), and with en at 0.9 V N1
  holds x under 0.20 % of it (every corner: N1 wins about 500 times); en's threshold is
  0.43 to 0.66 V (hand runs of the stage alone, 2026-12-25). R1's body is the input (to be
  drawn over an n-well tied to it; the kit's Magic extraction takes an rhigh's body
  from the well under it), so that its capacitance follows the input ramp (over the substrate
  the regulator switched on with en low, design notes, 35). Two inverters on the input
  (each ratioed 16 to 1 so that weak inversion below 0.5 V leaves the off state, with a
  gate capacitor NC on en_v; design notes, 36) make en_v and enb_v. Off, the bias's
  start-up pull-up XS1 is switched off at its gate (clamping its node instead leaks 62 to
  118 nA, review M5), p is held at the input and n1 and s at vss, and PU (20 um / 0.5 um)
  pulls the pass gate to the input, fast enough that the rail stays under 0.1 V on a
  100 us input ramp (design notes, 37). The only static current is R1's while on: the
  input over 35 MOhm, 51 nA at tt. No node feeds back, so nothing can hold the regulator
  on with en low.

## Results

Every binding row (B), stretch row (S) and project row (P, from the design reviews) of
the specification's sign-off, from the full run. "extracted core": `sescap_ea` and
`sescap_hpf` as extracted, `sescap_bias` and `sescap_pass` from their schematics (the
sign-off's own table calls such a row "met on the schematic", since not every block
is extracted); "model": `sescap/model.py` on block benches of the extracted core.

| row | kind | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|---|
| output voltage, 0 and 5 mA, mean -/+ 3 sigma of 50 mismatch samples, untrimmed (reset code) | B | 1.164 to 1.236 V | 1.1934 to 1.2105 V (0 mA), 1.1927 to 1.2098 V (5 mA) | 1.1914 V (ss_cold, 5 mA), 1.2115 V (ff_hot, 0 mA) | extracted core | met |
| no-load quiescent current | B | at most 40 uA at tt | 39.2 uA | (tt only; corners below) | extracted core | met |
| phase margin at 0, 50 uA and 5 mA | B | at least 45 deg | 56.2 (0 mA), 74.7 (50 uA), 89.3 deg (5 mA) | 51.1 deg (ff_hot, 0 mA) | extracted core | met |
| undershoot, 50 uA to 5 mA, 500 ns edges | B | at most 250 mV | 116.8 mV | 143.7 mV (ss_hot) | extracted core | met |
| overshoot, 5 mA to 50 uA, 500 ns edges | B | at most 250 mV | 69.4 mV | 78.1 mV (ss_hot) | extracted core | met |
| PSR at 10 kHz, 5 mA | B | at least 30 dB | 35.0 dB | 32.7 dB (ss_hot) | extracted core | met |
| line: output fall at 5 mA, input 2.0 to 1.5 V | B | at most 12 mV | 2.55 mV | 2.96 mV (ss_cold) | extracted core | met |
| settling to 2 % from the start of a 10 us input ramp, 0 and 5 mA | B | at most 50 us | 11.5 us (0 mA), 9.5 us (5 mA) | 14.4 us (ss_cold, 0 mA) | extracted core | met |
| model undershoot against the transistors | B | at most 25 % | 5.3 % | 7.7 % (ff_hot) | model against extracted core | met |
| undershoot at typical | S | at most 120 mV | 116.8 mV | (tt only) | extracted core | met |
| output noise, 100 Hz to 100 kHz, at typical | S | at most 60 uVrms | 28.1 uVrms | (tt only) | model, through its own loop | met |
| ringing after either load edge (review D1) | P | at most 25 mV | 16.4 mV | 18.2 mV (ff_hot) | extracted core | met |
| the same, every one of 10 fixed-seed mismatch samples at ss_hot and ff_hot (review F2) | P | at most 25 mV | | 22.6 mV (ff_hot, sample 10) | extracted core | met |
| least PSR from 10 Hz to 100 MHz at 5 mA (review D1) | P | at least 0 dB | -0.77 dB | -0.87 dB (ff_hot) | extracted core | **missed** |
| boost path at rest, conductance at 1 MHz, 30 mismatch samples (review D4) | P | at most 15 uS | | 0.040 uS (ss_cold) | extracted core | met |
| boost path at rest, equivalent capacitance at 10 kHz, 30 mismatch samples (review D4) | P | at most 2 pF | | 0.27 fF (ss_cold) | extracted core | met |
| highest output after either edge of the step (review E1) | P | at most 1.320 V | 1.2703 V | 1.2778 V (ss_hot) | extracted core | met |
| the same, 10 mismatch samples at ss_hot and ff_hot (review E1) | P | at most 1.320 V | | 1.2847 V (ss_hot, sample 4) | extracted core | met |
| release to no load, 0 to 5 mA to 0: highest output (review E1) | P | at most 1.320 V | 1.2709 V | 1.2782 V (ss_hot) | extracted core | met |
| release to no load: undershoot (review E1) | P | at most 250 mV | 153.7 mV | 193.2 mV (ss_hot) | extracted core | met |
| release to no load: ringing (review E1) | P | at most 25 mV | 16.6 mV | 18.4 mV (ff_hot) | extracted core | met |
| highest output after a release from 5 mA to 50 uA and to 0, edges of 0.5, 1, 2 and 5 us, codes 0, -32 and +31 (review F2, G3) | P | at most 1.320 V | 1.3119 V (code +31, 0.5 us, to 0) | 1.3184 V (ss_hot, code +31, 0.5 us, to 0) | extracted core | met |
| ringing after those releases (review F2) | P | at most 25 mV | 30.0 mV (code -32, 5 us, to 0) | 32.3 mV (ff_hot, code -32, 5 us, to 0) | extracted core | **missed** |
| the level term's trip above the settled output (rel_trip, review G3) | P | 40 to 50 mV | 35.0 mV | 27.4 mV (ss_cold), 42.1 mV (ff_hot) | extracted core | **missed** |
| the level term's supply current at rest (rel_trip, review G5) | P | at most 0.6 uA at tt | 0.46 uA | (tt only) | extracted core | met |
| start-up's peak, 10 us input ramp, 0 and 5 mA (review E2) | P | at most 1.320 V | 1.2517 V (0 mA) | 1.2843 V (ff_hot, 0 mA) | extracted core | met |
| start-up's peak, 100 us input ramp, 0 and 5 mA (review E2) | P | at most 1.320 V | 1.2500 V (0 mA) | 1.2564 V (ff_hot, 0 mA) | extracted core | met |
| input current with en low | P | at most 100 nA | 2.69 nA | 52.4 nA (ff_hot) | extracted core | met |
| input current with en low, at typical | P | at most 10 nA | 2.69 nA | (tt only) | extracted core | met |
| output with en low (0 and 0.3 V), trim at all ones, input ramped up and down in 100 us and 10 ms (review F1, G4) | P | at most 0.100 V | 41.7 mV (100 us), 2.1 mV (10 ms) | 67.4 mV (ff_hot, 100 us, en 0.3 V) | extracted core | met |
| the same, input ramped in 10 us (review G2) | P | at most 0.300 V | 88.5 mV | 112.7 mV (ff_hot, en 0.3 V) | extracted core | met |
| en's level where the output turns on, en swept up in 200 us | P | at most 0.9 V | 0.619 V | 0.719 V (ss_cold) | extracted core | met |
| en's level where the output turns off, en swept down in 200 us | P | at least 0.3 V | 0.521 V | 0.457 V (ff_hot) | extracted core | met |
| crossings of 0.6 V by the output over the sweep up and down | P | exactly 2 | 2 | 2 at every corner | extracted core | met |
| highest output during the en sweep's slow start | P | at most 1.320 V | 1.2303 V | 1.2376 V (ff_hot) | extracted core | met |
| the enable's current while on, no load | P | at most 100 nA | 51.4 nA | 87.2 nA (ff_hot) | extracted core | met |
| settling from en rising, 0 and 5 mA | P | at most 50 us | 6.9 us (0 mA), 3.9 us (5 mA) | 8.5 us (ss_hot, 0 mA) | extracted core | met |
| peak during a start from en | P | at most 1.320 V | 1.2307 V (0 mA) | 1.2382 V (ff_hot, 0 mA) | extracted core | met |
| current limit's onset, output 2 % low | P | at least 6.5 mA | 8.96 mA | 7.52 mA (ss_hot) | extracted core | met |
| the same, 10 mismatch samples at ss_hot | P | at least 6.5 mA | | 7.23 mA (sample 6) | extracted core | met |
| input current in a 1 Ohm short, settled, no limit cycle | P | at most 15 mA | 10.27 mA | 11.72 mA (ff_cold) | extracted core | met |
| the same, 10 mismatch samples at ff_cold | P | at most 15 mA | | 12.13 mA (sample 3) | extracted core | met |
| back within 2 % after the short's removal, 0 and 5 mA | P | at most 50 us | 6.1 us (0 mA) | 8.2 us (ss_cold, 0 mA) | extracted core | met |
| highest output after the short's removal | P | at most 1.320 V | 1.2383 V (0 mA) | 1.2466 V (ff_hot, 0 mA) | extracted core | met |

The boost-path rows run at ss_cold, ss_hot and ff_cold, where the boost's dead zone is
narrowest; the output noise and the typical undershoot are rows at tt only. Each
corner's figure of every row is in the run's `build/signoff/sescap/spec/values.csv`.

### Unmet

- **Least PSR from 10 Hz to 100 MHz** (project row of review D1): -0.65 dB (ss_cold,
  ss_hot) to -0.87 dB (ff_hot), -0.77 dB at tt; best figure -0.65 dB (-0.60 to -0.80 dB
  before the trim, in the run of 653497e). Past the loop's
  crossover the input reaches the output at about 0 dB through the pass device and the
  Miller loop, and the loop's phase of -100 to -115 deg at 3 to 7 MHz lifts it by 0.6
  to 0.8 dB. Three attempts are recorded (design notes, 10); the first cut was -3.0 dB
  at 18 MHz. It stays on `signoff/pending`. The specification's own PSR row (10 kHz) is
  met.
- **No undershoot above the drawn core's** (a criterion of the issue, not a row): the
  step's undershoot, 93.4 (ff_cold) to 143.7 mV (ss_hot), is 1.5 to 1.6 mV above the
  drawn core's 91.9 to 142.1 mV, from the release path's sensor gate on vhp, the limit's
  replica and the trim's tap switch; on `signoff/pending`.
- **The plan's boost budget** (design review R2: at least 40 uA out of the gate within
  30 ns of a 50 mV dip) is missed by design, not a row of the specification: the boosts
  were cut to K = 5 and 4 to damp the 20 MHz ring, so the dip boost peaks at 5.2 uA
  (ss_cold) to 13.3 uA (ff_hot) (`boost_ramp`). The undershoot rows it serves are met
  at every corner.
- **Ringing after the 5 us releases to no load** (project row `release_ring`, review
  F2): 25.3 to 32.3 mV in nine of the 120 cases of `release_edges`, all of them releases
  of 5 us to no load (ss_hot, ff_cold, ff_hot and tt; 32.3 mV at ff_hot, code -32),
  against 25 mV; at most 21.0 mV after every release of 0.5 to 2 us. After the rise at
  the edge's end the level term and the slope term's sink take turns two or three times
  before the output settles (curve "release", left). Three attempts are recorded
  (design notes, 39); on `signoff/pending`.
- **The level term's trip point** (project row `release_trip`, the plan's 40 to 50 mV
  above the settled output, review G3): 35.0 mV at tt, 27.4 (ss_cold) to 42.1 mV
  (ff_hot) over the corners (`rel_trip`). The trip is a weak-inversion offset,
  n Ut ln 2, which rises with absolute temperature across a span wider than the band;
  it was set for the peak row at the hot corners, where releases are worst: the mirror
  ratios 2.2 and 2.5 took `release_peak` to 1.3259 and 1.3342 V (design notes, 39). On
  `signoff/pending`.

### No-load current over the corners

The row holds at tt only; over the corners (`signoff sim signoff/sescap.toml iq --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`, 2026-12-25, the tree of e0245e8; the enable's and the
decoder's shares from the same runs):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| no-load current | 39.20 uA | 32.93 uA | 37.42 uA | 41.14 uA | 47.23 uA |
| of it, the enable (R1) | 51.4 nA | 29.4 nA | 39.2 nA | 65.4 nA | 87.2 nA |
| of it, the decoder | 7.7 nA | 0.95 nA | 5.7 nA | 11.7 nA | 250 nA |

At ff_cold and ff_hot the no-load current is 41.1 and 47.2 uA, over the 40 uA that the
specification sets at typical only. The divider draws 24 uA of it at tt (21.8 to 27.2 uA
over the corners, `pass_dc`), the bias cell, the amplifier and its boost sensors most of
the rest; the limit adds 0.65 uA and the release path's slope sensor 0.29 uA at tt (runs
of the same bench before and after each, 2026-12-24), its level term 0.46 uA (`rel_trip`;
38.68 uA at tt before it, 39.20 uA with it).

### The release path, the limit and the enable at each corner

From the full run. The release path on the specification's step and on the release to
no load (rows `rail_peak`, `ring`, and on `load_step_zero` `zero_peak`,
`zero_undershoot`, `zero_ring`), and on the releases of `release_edges` (rows
`release_peak` and `release_ring`: 5 mA to 50 uA and to 0 with edges of 0.5, 1, 2 and 5 us,
the highest of each code's eight cases), with the level term's trip above the settled
output (`rel_trip`, the block alone):

| corner | step: peak (V) | step: ring (mV) | to no load: peak (V) | to no load: undershoot (mV) | to no load: ring (mV) | releases, code 0 / -32 / +31: peak (V) | releases: ring (mV) | trip (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2703 | 16.4 | 1.2709 | 153.7 | 16.6 | 1.2708 / 1.2312 / 1.3118 | 30.0 | 34.9 |
| ss_cold | 1.2741 | 12.5 | 1.2746 | 147.1 | 13.2 | 1.2745 / 1.2353 / 1.3131 | 19.8 | 27.4 |
| ss_hot | 1.2778 | 17.4 | 1.2782 | 193.2 | 17.5 | 1.2780 / 1.2391 / 1.3184 | 25.5 | 41.9 |
| ff_cold | 1.2681 | 12.0 | 1.2690 | 120.1 | 12.7 | 1.2690 / 1.2284 / 1.3110 | 26.8 | 27.8 |
| ff_hot | 1.2753 | 18.2 | 1.2760 | 162.1 | 18.4 | 1.2760 / 1.2358 / 1.3176 | 32.3 | 42.1 |

The rail holds 1.320 V on every release from 5 mA to 50 uA or to no load with edges of
0.5 to 5 us, at codes 0, -32 and +31, at every corner; the highest peak is the fastest
release at code +31 (settled output 1.239 to 1.242 V), 1.3184 V at ss_hot. The slope term
alone (the release path before the level term) peaked at 1.381 V on the 2 us release at
code +31 and 1.3405 V at code 0 (ss_hot; design notes, 39). The ring after the releases
of 0.5 to 2 us is at most 21.0 mV; after the 5 us releases to no load it is 25.3 to
32.3 mV in nine of the 30 cases (unmet, below). Over the 10 fixed-seed mismatch samples
at ss_hot and ff_hot the specification's step rings 15.6 to 22.6 mV (row `ring_mc`;
30 to 35 mV in 9 of the 20 before the level term, design review F2) and peaks at most
1.2847 V (curve "release").

The current limit (`ilim_onset`: a load ramp, the load at which the output is 2 % under
its 0 mA level, at the corner's input; `ilim_short`: 1 Ohm to vss for 20 us, the input
current settled over its last 2 us, then removed, at 0 and 5 mA of load):

| corner | onset (mA) | short, 0 / 5 mA (mA) | back within 2 %, 0 / 5 mA (us) | peak after removal, 0 / 5 mA (V) |
|---|---|---|---|---|
| tt | 8.96 | 10.27 / 10.27 | 6.0 / 3.5 | 1.2471 / 1.2088 |
| ss_cold | 8.20 | 9.46 / 9.46 | 8.3 / 5.3 | 1.2352 / 1.2034 |
| ss_hot | 7.52 | 9.12 / 9.12 | 6.9 / 4.0 | 1.2525 / 1.2078 |
| ff_cold | 10.45 | 11.72 / 11.72 | 5.3 / 3.1 | 1.2389 / 1.2083 |
| ff_hot | 9.73 | 11.33 / 11.33 | 4.4 / 2.4 | 1.2574 / 1.2142 |

Over 10 mismatch samples: onset 7.23 to 7.78 mA at ss_hot, short 11.11 to 12.13 mA at
ff_cold (no load). The limit draws 0.65 uA at tt at no load.

The enable (`iq_off`: en at 0.3 V, the input ramped in 10 us, the mean input current of
the last 20 us of 200 us; `enable`: input present, en from 0.3 to 0.9 V in 0.1 ns
through 1.7 kOhm at 60 us, at 0 and 5 mA; `en_ramp`: en at 0 and 0.3 V, trim at all ones,
the input 0 to vdd and back, the higher of the two en levels; `en_sweep`: en 0 to 1.2 V
and back over 2 x 200 us, input present, no load; `iq`: the enable's share of the
no-load current, R1's):

| corner | input current, en low (nA) | settle from en, 0 / 5 mA (us) | peak from en, 0 / 5 mA (V) | rail with en low, 10 ms / 100 us / 10 us ramps (mV) | en on / off (V) | enable's current while on (nA) |
|---|---|---|---|---|---|---|
| tt | 2.38 | 5.7 / 3.8 | 1.2472 / 1.2089 | 2.1 / 41.6 / 84.9 | 0.619 / 0.521 | 51.4 |
| ss_cold | 0.46 | 8.6 / 6.8 | 1.2356 / 1.2036 | 1.0 / 38.3 / 74.4 | 0.720 / 0.578 | 29.4 |
| ss_hot | 6.94 | 7.1 / 4.7 | 1.2528 / 1.2081 | 3.2 / 56.0 / 107.0 | 0.599 / 0.479 | 39.2 |
| ff_cold | 1.16 | 4.7 / 3.4 | 1.2390 / 1.2083 | 0.8 / 33.2 / 70.9 | 0.631 / 0.550 | 65.4 |
| ff_hot | 51.58 | 4.4 / 2.6 | 1.2575 / 1.2143 | 5.0 / 67.4 / 112.8 | 0.530 / 0.458 | 87.2 |

The output crosses 0.6 V exactly twice over the sweep at every corner, once each way.
en's level at the output's crossing includes the start's or the stop's delay at the
sweep's 6 mV/us; the first stage's own threshold is 0.43 to 0.66 V (section "The design
and the reason for each value"). The rail with en low rises early on the ramp, with the
input near 0.4 to 0.5 V, where the pass gate's pull-up works in weak inversion; then
it falls back to about 10 mV while the input still rises (the ramp's displacement
current through the pass device into the divider) and to 0 once the input settles
(curve "en sweep"). At ten
crossing corners outside CI (slow at 2.0 V, fast at 1.5 V, slow with the low passives
and fast with the high, typical at both temperatures and both input ends; `docs/crossings.md`,
`make crossings`, 2026-12-25) every enable row is met: the rail with en low at most
81.2 mV on 100 us ramps and 125.5 mV on 10 us ramps, en on at most 0.724 V, off at
least 0.416 V, two crossings each.

With en low the pass device's own leakage dominates at ff_hot (45 nA of it with its gate
at the input, design review M5).

### Other figures, no row

- **Output impedance** (zout run, and the README's corner run of the same bench): at
  5 mA a broad maximum of 42.7 Ohm at 7.9 MHz at tt (38 to 47 Ohm at 7 to 10 MHz over
  the corners in the README's run of 2026-12-24), 0.049 Ohm at 10 Hz; at 50 uA 740 Ohm
  at 1.26 MHz at tt, 1.17 Ohm at 10 Hz.
- **Loop at tt** (full run, `loop`): crossover 478 kHz at no load, 560 kHz at 50 uA,
  581 kHz at 5 mA; DC loop gain 81 to 91 dB.
- **Start-up** (full run, `startup`, 10 us input ramp): the output rises past its final
  level to 1.252 V at tt and no load (1.284 V at ff_hot, the row `startup_peak`) as the
  ramp ends, and settles in 9.5 to 14.4 us from the ramp's start over the corners.
  Near the end of a start the release path's slope pair, in strong inversion at a few
  hundred microamperes, still passes part of its sink while fb is 0.1 to 0.2 V under
  ref; the amplifier opens the pass device against it and the output overshoots as it
  lets go: a start from en peaked at 1.247 V at tt in the run of e2a0dfc against 1.204 V
  with the release path removed (hand run of `enable`, design notes, 16); with the level
  term, which sinks once the overshoot passes its trip, 1.231 V at tt and at most
  1.238 V (ff_hot). Every start's peak is under 1.320 V.
- **Start of a short** (no row): the input current peaks at about 430 mA (ff_cold) for
  the first microseconds and stays above 15 mA for 2.9 to 10.1 us in the ff_cold
  mismatch samples before the limit out-pulls the amplifier and the dip boost (the
  limit's design runs, 2026-12-24); the pass device's wiring must carry it.
- **The edge of en** (the enable's curve): as en rises in 0.1 ns through 1.7 kOhm, the output dips about
  20 mV under vss for a fraction of a microsecond before the start; not examined
  further.

## Trim

`trim[5:0]` sets the divider's tap: a static two's complement code, -32 to +31, tap
j = code + 32 of a fine string of 64 rppd units (10 x 1.38 um, 42.9 Ohm at tt) that
stands in for one main unit (1 x 5.07 um, 1373 Ohm) at the 5/6 point of 36 equal main
units, 49.4 kOhm in all. Code 0, the reset code, selects the tap at 5/6: the untrimmed
divider, so the specification's output-voltage row holds as before the trim. The main
string keeps equal units, so that the ratio rests on matching; equal fine units step
the ratio equally, so the step in millivolts grows with the code (dvout = Vref dbeta /
beta^2). A higher code gives a higher output.

- **Tap switches:** 64 sg13_lv_pmos, 2/0.13 um, drain at the tap, source at `fb`, well at
  `vout`: every terminal stays between vss and the rail (at most 1.32 V), within the
  LV rating. `fb` is the amplifier's input gate, so no switch carries DC but leakage.
  The selected switch is on with its gate at vss (1.0 V source to gate, 1.0 to 1.7 kOhm
  over the corners); every other gate sits at `vout`, 0.16 V above its source.
- **Decoder `sescap_trim`:** `rtl/sescap_trim.sv`, 64 one-cold select lines `sel_n[63:0]`
  (the plan's `sel[63:0]`, active low here: a line drives a PMOS gate directly), static,
  no clock. Its supply is the rail it trims, `vout`. Until the rail passes 0.2 V
  (ff_hot) to 0.6 V (ss_cold) the cells do not resolve the code and every line follows
  `vout`, at or above the taps, so every switch is off and `fb` rests below its tap: the
  amplifier holds the pass device on and the regulator starts as with a fixed divider;
  then the selected line falls to vss (the start-up bench with the decoder at transistor
  level writes `fb`, `sel_n32` and `sel_n31` beside `vout`: at tt the selected line
  falls between 0.31 and 0.50 V of rail, at ss_cold between 0.28 and 0.57 V, at ff_hot
  between 0.05 and 0.21 V; a hand copy of the bench saving the same nodes, 2026-12-24).
  Through the OpenROAD flow (`flow/`, platform ihp-sg13g2, no antenna diode, no port
  buffers): 99 cells, 884 um2 of cells in a 150 x 150 um die, no routing violation, no
  unconnected net, no antenna cell, slack 18.6 ns (slow) and 19.4 ns (fast Liberty
  corner) against a 20 ns max-delay from `trim` to `sel_n` with a 5 % derate. Its
  testbench (Icarus, `tests/tb_sescap_trim.sv`) drives every code up and down and the
  reset code on the RTL and on the routed gate netlist with the kit's cell models: 0
  wrong select lines and 0 unknown (x or z) lines after a settle from time 0, in each.
  Its supply current at no load: 7.7 nA at tt (row `iq_decoder`, at most 100 nA).
- **Which bench runs the decoder how:** d_cosim runs one transient a process and gives
  no output in an operating point (design notes, 27), so

  | decoder | benches |
  |---|---|
  | the routed gate netlist in Icarus through d_cosim (`sescap_dsim`) | dc, load_step, load_step_zero, line, enable, iq_off, en_sweep, ilim_onset, ilim_short, trim_scan, trim_search (with its register) |
  | transistor level, the routed netlist on the kit's sg13g2 cell SPICE, on `vout` (`sescap`) | iq, startup, startup_slow, en_ramp (trim at all ones with en low, review G4) |
  | transistor level as above, on a 1.2 V source of its own (`sescap_opsup`; on `vout` the operating point failed at ss_hot, design notes 32) | loop (and the trim rows' loop runs), psr, zout, the model's noise_reg |
  | none: the select lines tied at the reset code (`benches/pass_code0.inc`) | the block benches pass_dc and the model's pass, noise and offset decks, which hold `sescap_pass` alone |

Figures from the full run (section "Results" names it), the trim's benches:

| row | limit | tt | over the corners | status |
|---|---|---|---|---|
| range, the lesser of +31 and -32 from code 0, 2.5 mA (`trim_range_mv`) | at least 36 mV | 38.71 mV (+40.03 / -38.71) | 38.07 (ss_hot) to 39.51 mV (ff_cold) | met |
| largest step (`trim_step_mv`) | at most 1.5 mV | 1.333 mV (least 1.174) | 1.308 (ss_hot) to 1.363 mV (ff_cold); least 1.158 mV | met |
| steps at or below 0 (`trim_monotonic`) | 0 | 0 | 0 at every corner | met |
| selected switch's source-to-gate voltage, least (`trim_sel_on`) | at least 0.9 V | 1.001 V | 1.000 V (ss_cold) | met |
| unselected switches' source-to-gate voltage, largest (`trim_sel_off`) | at most -0.1 V | -0.161 V | -0.161 V at every corner | met |
| off switches' leakage, output shift in least steps (`trim_leak`) | at most 0.1 | 4.3e-5 (4.9 pA) | 0.0080 at ff_hot (1.25 nA, 9.4 uV) | met |
| phase margin at no load, codes -32 and +31 (`trim_pm`) | at least 45 deg | 54.9 / 57.6 deg | 49.8 deg (ff_hot, -32) | met |
| fb pole over the crossover, no load, codes -32, 0, +31 (`trim_fb_pole`) | at least 30 | 114 / 104 / 100 (119 / 108 / 105 before the level term's gate on fb) | 84 (ff_cold, +31; 88 before) | met |
| trimmed output, 30 mismatch samples, worst |vout - 1.200 V| at 0 and 5 mA (`vout_trimmed_mv`) | at most 2 mV | 1.098 mV | 1.353 mV (ss_hot, sample 25) | met |
| decoder's testbench, RTL and routed gates: wrong and unknown lines (`trim_tb_*`) | 0 | 0 | (no corner) | met |
| decoder's flow: routing violations, unconnected nets, antenna violations and cells (`trim_drc`, `trim_unconnected`, `trim_antenna_violations`, `trim_antenna_cells`) | 0 | 0 | (no corner) | met |
| decoder's flow: worst slack from trim to sel_n, 5 % derate, slow and fast Liberty corners (`trim_slack_slow`, `trim_slack_fast`) | at least 0 | 18.6 / 19.4 ns | (no corner) | met |
| output at the reset code, no mismatch, 0 and 5 mA (`vout_reset`) | 1.164 to 1.236 V | 1.2015 V (0 mA), 1.2009 V (5 mA) | 1.1996 V (ss_cold, 5 mA) to 1.2026 V (ff_hot, 0 mA) | met |

The step is the output's change between adjacent codes at 2.5 mA, read at the end of
each code's 10 us hold in `trim_scan` (one transient from -32 to +31); the phase margin
and the fb pole from `loop` with the code as a parameter, the decoder on its own 1.2 V
(`sescap_opsup`). There the unselected lines are AC ground and their 63 gates load `fb`;
on `vout` the lines follow the rail and load it less: in the run of 480d39c, with the
decoder on `vout`, the fb pole read 119 to 200 times the crossover and the margin 50.0
deg at worst (ff_hot, -32), so the rows' figures here are the lower of the two. The scan at tt, the output at
2.5 mA against the code (the trim curve's points):

| code | -32 | -28 | -24 | -20 | -16 | -12 | -8 | -4 | -1 | 0 | +1 | +4 | +8 | +12 | +16 | +20 | +24 | +28 | +31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vout (V) | 1.1623 | 1.1670 | 1.1718 | 1.1765 | 1.1814 | 1.1862 | 1.1911 | 1.1961 | 1.1998 | 1.2010 | 1.2023 | 1.2061 | 1.2111 | 1.2162 | 1.2214 | 1.2266 | 1.2318 | 1.2371 | 1.2411 |

Trimmed against untrimmed (`trim_search`, 30 fixed-seed mismatch samples at each
corner; the code found by bisection at 2.5 mA, then the closer of it and its neighbour
across 1.200 V; an ideal 1.0 V reference):

| corner | untrimmed at 2.5 mA (the samples at code 0) | codes found | trimmed, 0 mA | trimmed, 5 mA | worst |vout - 1.200 V| |
|---|---|---|---|---|---|
| tt | 1.1942 to 1.2084 V | -7 to +5 | 1.1999 to 1.2011 V | 1.1993 to 1.2004 V | 1.098 mV (sample 24) |
| ss_cold | 1.1930 to 1.2074 V | -6 to +6 | 1.2000 to 1.2011 V | 1.1992 to 1.2003 V | 1.059 mV (sample 24) |
| ss_hot | 1.1931 to 1.2073 V | -6 to +6 | 1.2003 to 1.2014 V | 1.1993 to 1.2004 V | 1.353 mV (sample 25) |
| ff_cold | 1.1952 to 1.2094 V | -7 to +4 | 1.1999 to 1.2010 V | 1.1994 to 1.2005 V | 1.007 mV (sample 2) |
| ff_hot | 1.1952 to 1.2093 V | -7 to +4 | 1.2000 to 1.2012 V | 1.1993 to 1.2004 V | 1.206 mV (sample 7) |

The trimmed output's residual is half a step (about 0.62 mV) plus the load's shift
from 2.5 mA (about +0.6 mV at 0 mA, -0.6 mV at 5 mA). The codes found, -7 to +6, use at
most about 9 mV of the 38 mV each way, which leaves about 29 mV each way for the
reference's own error on a chip (2 % of 1.0 V is 24 mV at the output). The samples
differ from those of the run of 77c8d20 (worst 1.348 mV, ss_hot sample 23): the
static enable, first in the core's netlist, holds other devices than the latch did, and
ngspice draws each device's mismatch in the order of the calls, so every block after it
draws anew. The
curve "trim" (section "Curves") draws the scan at every corner and these samples.

## Curves

Drawn by `tools/datasheet_plots.py` from the full run, but for |Zout|, drawn from the
zout run that the script makes (generated files; each names its run in its footnote; remade with `build/venv/bin/python tools/datasheet_plots.py --run
RUN_FOLDER --out docs`).

![load step](load-step.png)
![model against transistors](model-undershoot.png)
![loop gain](loop-gain.png)
![psr](psr.png)
![zout](zout.png)
![line](line.png)
![start-up](startup.png)
![output noise](noise.png)
![output voltage spread](vout-spread.png)
![short and recovery](short.png)
![start from en](enable.png)
![en sweep and the rail with en low](en-sweep.png)
![trim](trim.png)
![release](release.png)

The drawn core and the schematics (`make layout-png`, `make schematic-png`):

![sescap_ea layout](sescap_ea-layout.png)
![sescap_hpf layout](sescap_hpf-layout.png)
![sescap_ea](sescap_ea-schematic.png)
![sescap_hpf](sescap_hpf-schematic.png)
![sescap_pass](sescap_pass-schematic.png)
![sescap_bias](sescap_bias-schematic.png)
![sescap_en](sescap_en-schematic.png)
![sescap_ilim](sescap_ilim-schematic.png)
![sescap_rel](sescap_rel-schematic.png)

## Model

The tables of this section are from the full run (e0245e8): the model's undershoot
agrees with the transistors within 1.4 (ss_cold) to 7.7 % (ff_hot), 5.3 % at tt, its
output noise is 28.09 uVrms against the whole regulator's 28.11 uVrms at tt, and the
divider's ratio beta it reads at the reset code is 0.83336 at tt; its curve (section
"Curves") is drawn from that run.

`sescap/model.py` holds one function an effect, each with its equation in its
docstring; `sescap/model_bench.py` is the `model` bench, which signoff runs once a
corner: it simulates the block benches (`benches/model/*.sp`, `benches/boost_ramp.sp`)
through the corner's header and the signed-off netlists (the drawn core extracted),
fits the parameters, runs the model, and then simulates the transistors' `loop` at 0
and 5 mA and `load_step` at the same corner to compare. The model's loop and its noise
use no figure of the whole regulator. Nothing is cached between benches or runs.

### Symbols

| symbol | what | from |
|---|---|---|
| Vref | reference at the amplifier's ref input, 1.0 V | the bench |
| beta | divider ratio fb / vout, 5/6 | `model/pass` (the pass cell with its gate off) |
| Vos | the amplifier's input-referred offset, fb - ref at balance | `model/offset`, at the model's gate levels for 0 and 5 mA |
| A0, T(f) | A0 the amplifier's and pass device's DC gain (A0 beta = T at DC); T the loop gain, broken at the pass gate where the `loop` bench's probe breaks it | the model's own (`loop_gain`), from the slopes and elements below at the rest point |
| gm_ea, go_ea | the amplifier's transconductance dIea/dvd and output conductance -dIea/dvg | slopes of `model/ea`'s table at the model's rest point |
| gm_p, gds_p | the pass device's -dIp/dvg and -dIp/dvout | slopes of `model/pass`'s grid at the model's rest point |
| Rdiv | the divider's total resistance | `model/pass` |
| CL | rail capacitance at the corner | `model/rail` (100 pF of cap_cmim at tt) |
| Cc; Cz, Rz | Miller capacitor vout to gz; the zero network, gz to gate | `model/pass` (AC of each element alone) |
| Cgg, Cgd, Cdg | the pass device's gate capacitance and its non-reciprocal gate-drain terms, against vg | `model/pass` |
| Ip(vg, vout) | the pass device's drain current | `model/pass`, DC grid |
| Iea(vg, vd, vhp) | the amplifier's current into the gate, vd = fb - ref, vhp the boost node | `model/ea`, DC grid of the amplifier with its bias and boost |
| alpha, tau_hp | the boost network: vhp - vhp_rest = alpha x high-pass(vout) with time constant tau_hp | `model/hpf`, fit of a first-order high-pass |
| tau_ea | the amplifier's delay: its inputs reach its output stage through one pole | `boost_ramp`, fit of the table's current through one pole to the transistors' |

The four effects:

- **DC error**: vout = (Vref + Vos) / beta - I_load Rout_ol / (1 + A0 beta), and the
  spread sigma_vout^2 = (sigma_Vos / beta)^2 + (Vref sigma_beta / beta^2)^2 from 30
  fixed-seed mismatch runs of `model/offset` (the amplifier with its bias cell and
  boost network, and the divider; the kit's mismatch sections).
- **Loop**: the small-signal network of the regulator at its rest point (`equilibrium`)
  at 0 and 5 mA, four nodes (the amplifier's output, the pass gate, the node between
  Cc and Rz || Cz, the rail), with G = 1 / (1 + s tau_ea) and yz = 1/Rz + s Cz:

      amplifier's output:  go_ea vx - G gm_ea beta vout                     = i_x
      gate:                s Cgg vg - s Cgd vout + yz (vg - vz)             = i_g
      gz:                  yz (vz - vg) + s Cc (vz - vout)                  = 0
      rail:                (1/Rdiv + gds_p + s CL) vout + (gm_p - s Cdg) vg + s Cc (vout - vz) = 0

  solved at each frequency for the two-port [i_x, i_g] = Y [vx, vg] seen by the probe,
  and T = (y12 + y21) / (y11 + y22), Tian's result at this probe (the same formula
  reads the `loop` bench). At DC, A0 beta = gm_ea beta gm_p / (go_ea (gds_p + 1/Rdiv)).
  The bench's sink is an ideal current (its conductance at 1.2 V is nil); the load
  enters through the rest point, gm_p and gds_p. Crossover and phase margin are read
  from T over 10 Hz to 1 GHz, 40 points a decade, as the `loop` bench reads its own.
- **Output noise**: S_out(f) = |H(f)|^2 (S_ea + S_div + S_ref), H = (1/beta) T / (1 + T)
  (python-control's feedback of the model's own T at 5 mA), integrated over 100 Hz to
  100 kHz; the densities are each block's `.noise` at the corner (`model/noise`), and
  the bench first checks that the divider's rppd units make thermal noise in `.noise`
  (within 0.8 to 1.25 of 4kT(R_top || R_bottom) at 100 kHz; 1.011 to 1.021 in the full
  run).
- **Load-step undershoot**: the charge balance on the rail, the gate and the Miller
  node in time (six states: vout, vg, the node between Cc and Rz || Cz, the high-pass's
  state, and the amplifier's two lagged inputs), solved with scipy's `solve_ivp` for the
  bench's 50 uA to 5 mA load with a 500 ns edge. The boost's dead zone, delay and
  ceiling come from the amplifier's table against vhp and from tau_ea; no closed-form
  step formula.

### Parameters at each corner (full run)

| corner | beta | Rdiv (kOhm) | CL (pF) | Cc = Cz (pF) | Rz (kOhm) | alpha | tau_hp (ns) | vhp_rest (V) | tau_ea (ns) | dip boost peak, table / transistors (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8334 | 49.4 | 99.9 | 8.02 | 3.67 | 0.941 | 550 | 0.679 | 11.1 | 8.97 / 9.02 |
| ss_cold | 0.8334 | 53.8 | 109.8 | 8.81 | 3.99 | 0.946 | 660 | 0.751 | 18.8 | 5.17 / 5.19 |
| ss_hot | 0.8337 | 54.5 | 109.9 | 8.82 | 4.07 | 0.948 | 669 | 0.680 | 12.1 | 9.49 / 9.63 |
| ff_cold | 0.8330 | 44.5 | 89.9 | 7.22 | 3.28 | 0.932 | 447 | 0.673 | 10.2 | 7.49 / 7.51 |
| ff_hot | 0.8333 | 45.1 | 89.9 | 7.22 | 3.34 | 0.934 | 455 | 0.608 | 7.3 | 13.14 / 13.33 |

### Undershoot: the model against the transistors

| corner | model (mV) | transistors, extracted core (mV) | error |
|---|---|---|---|
| tt | 110.6 | 116.8 | 5.3 % |
| ss_cold | 109.3 | 110.9 | 1.4 % |
| ss_hot | 137.1 | 143.7 | 4.6 % |
| ff_cold | 87.6 | 93.4 | 6.2 % |
| ff_hot | 115.6 | 125.3 | 7.7 % |

Within 25 % at every corner (row `model_undershoot`). The waveforms overlay through
the edge, the dip and the recovery (curve "model against transistors" above). The model
reads 1.4 to 7.7 % low at every corner, and the gap grows as the fitted delay tau_ea
falls (18.8 ns and 1.4 % at ss_cold, 7.3 ns and 7.7 % at ff_hot; tt at 11.1 ns reads
5.3 % and ss_hot at 12.1 ns 4.6 %, so the order holds but for those two). The model's amplifier is its DC table
with one pole on its inputs, fitted on `boost_ramp` with the gate held; the amplifier's
internal nodes and the gate's own swing during the dip are not in that one pole, and
the dip's first minimum, where the gap sits, is where the boost's timing matters most.
This is the known simplification; no run has separated its share of the gap.

### DC error: the model against the output-voltage row

| corner | model vout, 0 / 5 mA (V) | row's mean, 0 / 5 mA (V) | model 3 sigma (mV) | row's 3 sigma, 0 / 5 mA (mV) |
|---|---|---|---|---|
| tt | 1.2015 / 1.2009 | 1.2019 / 1.2013 | 8.7 | 8.6 / 8.6 |
| ss_cold | 1.2003 / 1.1996 | 1.2008 / 1.2000 | 8.8 | 8.7 / 8.7 |
| ss_hot | 1.2006 / 1.1997 | 1.2010 / 1.2000 | 8.7 | 8.6 / 8.6 |
| ff_cold | 1.2024 / 1.2019 | 1.2028 / 1.2023 | 8.6 | 8.6 / 8.6 |
| ff_hot | 1.2026 / 1.2019 | 1.2030 / 1.2022 | 8.6 | 8.5 / 8.5 |

The row's figures are the mean and half the width of mean -/+ 3 sigma over 50
mismatch samples of the whole regulator. The model's vout is its rest point from the
nominal tables, equal to (Vref + Vos) / beta to the printed digits; its 3 sigma comes
from 30 samples of the offset and the ratio (sigma_Vos 2.33 to 2.38 mV, sigma_beta 516
to 526 ppm of beta). The means agree within 0.5 mV; the model's 3 sigma is 100 to 102 %
of the row's at every corner (113 to 115 % in the run of e2a0dfc and 85 % in the drawn
core's run: the new devices move the fixed-seed draws, so both samples changed). Thirty and fifty samples estimate a sigma
within about 13 and 10 % (one standard error), so sampling may account for the gap;
the model also takes the offset with the gate held at its nominal level and adds
offset and ratio as independent. No run has separated the two. The offset dominates:
the divider's ratio gives 0.7 mV of sigma against 2.8 mV from the offset.


The trim takes this spread out: with the code found at 2.5 mA (section "Trim") every one
of 30 mismatch samples at each corner lies within 1.36 mV of 1.200 V at 0 and 5 mA
(1.10 mV at tt), against the untrimmed mean -/+ 3 sigma of 1.1914 to 1.2115 V over the
corners; the model's (Vref + Vos) / beta sets the code the trim needs, -7 to +6 in the
full run, and the residual is half a step plus the load's shift from 2.5 mA.
### Loop and output noise: the model against the transistors

From the full run. Model / transistors;
the transistors' loop is the `loop` bench (Tian's probe at the pass gate) at this
corner, their noise the whole regulator's `.noise` (`model/noise_reg`), 100 Hz to
100 kHz at 5 mA.

| corner | pm, 0 mA (deg) | fc, 0 mA (kHz) | pm, 5 mA (deg) | fc, 5 mA (kHz) | noise (uVrms) |
|---|---|---|---|---|---|
| tt | 59.3 / 56.2 | 483 / 478 | 92.5 / 89.3 | 581 / 581 | 28.09 / 28.11 |
| ss_cold | 65.3 / 63.4 | 407 / 404 | 91.5 / 89.9 | 444 / 445 | 26.14 / 26.15 |
| ss_hot | 56.7 / 54.1 | 371 / 367 | 92.6 / 89.9 | 441 / 441 | 32.78 / 32.80 |
| ff_cold | 63.3 / 59.5 | 640 / 634 | 92.1 / 88.3 | 737 / 736 | 23.20 / 23.20 |
| ff_hot | 54.6 / 51.1 | 566 / 560 | 92.8 / 88.2 | 726 / 725 | 29.38 / 29.39 |

The crossovers agree within 1 % at every corner and load, and the DC loop gains within
0.3 dB but in two places: at ff_hot with no load (79.2 against 75.6 dB: the gate rests
there at 1.689 V, past the amplifier's table, which ends at vdd - 0.35 V = 1.65 V, so
go_ea is extrapolated), and at ss_hot at 5 mA (79.4 against 73.4 dB). The second is the
current limit, which the model does not hold: at 1.5 V in and 5 mA, 2.5 mA under its
onset, its pair already feeds the pass gate; the `loop` deck at ss_hot and 5 mA with
the limit's instance removed reads 79.5 dB (hand run, 2026-12-24). The line and output
rows hold with it (design notes, 26). The model's phase margin reads 1.6 to 4.6 deg high, more as tau_ea
falls (1.6 to 1.9 deg at ss_cold, tau_ea 18.8 ns; 3.4 to 4.6 deg at ff_hot, 7.3 ns; 1.2
to 4.1 deg in the run of e2a0dfc, before the level term's gate on fb).
The model gives the amplifier one pole, tau_ea, fitted on the boost path
(`boost_ramp`); the signal path from fb through the input pair and the mirrors lags
more. A hand run at tt (the amplifier, its bias and its high-pass network as in
`model/noise`'s circuit a, output held at the 5 mA gate level, AC on fb; not part of
any bench) gave 23 ns of phase delay from fb to the output current between 100 kHz
and 3 MHz, against tau_ea's 11.1 ns, and the model with 25 ns in place of tau_ea came
within 0.2 deg of the `loop` bench at both loads at tt. Past about 2 MHz the model's
phase falls later than the transistors' (curves of both, `loop_0ma.csv` and
`loop_5ma.csv` in each corner's run folder).

The noise agrees within 0.05 %. Inside the band the loop gain is high (|T| is 12.8 to
17.2 dB at 100 kHz at 5 mA over the corners), so |H| is 1/beta within 3 % and the
figure checks the blocks' densities more than the loop; the loop shows past the band,
where the model's density is 1 to 8 % below `.noise` from 300 kHz to 5 MHz and 8 to
15 % above it at 10 MHz (tt and ff_hot, `noise_density.csv`).

| corner | model (uVrms) | whole regulator's `.noise` (uVrms) | amplifier alone | divider | reference's 10 kOhm | bias | boost path |
|---|---|---|---|---|---|---|---|
| tt | 28.09 | 28.11 | 27.24 | 4.85 | 4.86 | 0.14 | 0 |
| ss_cold | 26.14 | 26.15 | 25.39 | 4.49 | 4.26 | 0.17 | 0 |
| ss_hot | 32.78 | 32.80 | 31.87 | 5.60 | 5.28 | 0.19 | 0 |
| ff_cold | 23.20 | 23.20 | 22.44 | 4.02 | 4.29 | 0.12 | 0 |
| ff_hot | 29.38 | 29.39 | 28.46 | 4.99 | 5.32 | 0.14 | 0 |

The same run. 100 Hz to 100 kHz at 5 mA; the stretch row reads tt, 28.1 uVrms against
at most 60. The shares are each source through the model's closed loop, integrated
alone; the bias's and the boost path's are the quadrature differences of circuits with
and without them (the boost path at rest adds nothing to the printed digits: its
devices are off, review R9). The amplifier dominates. Its density at the output falls as 1/sqrt(f) up to
about 1 kHz and flattens near 70 nV/sqrt(Hz) toward 100 kHz (curve "output noise"), so
within the band its 1/f part and its white floor give about equal shares. The model
leaves out the pass device's and Rz's own noise.

### The model's planted fault

`tests/cases/fault_divider_digits_swapped.patch`, a deliberate test bug that the
sign-off applies to a copy (`[[fault]] divider_digits_swapped`): the divider's five top
units RA[4:0] drawn 0.57 um long instead of 5.07 um. The ratio beta that the model reads
from its pass bench rises from 0.833 to about 0.94, and the untrimmed output falls by
about 140 mV: in the full run's fault check the row `vout_reset` (no mismatch, five
corners, two loads) reads 1.058 to 1.063 V, under 1.164 V at every corner and load.
