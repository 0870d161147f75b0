# Sescap: the crossing corners

The specification's binding rows hold over -40 to 85 C and a 1.5 to 2.0 V input
(specification, binding rows). Its five sign-off corners bound that box by pairing the
slow process with the low input and the high passives (wcs) and the fast process with the
high input and the low passives (bcs) (specification, "How the rows read the
specification"). This document holds the runs at the corners that those pairs leave out,
the crossings, made outside CI (issue 16, item 3).

## With the release path's level term (partial, 2026-12-25)

The set below was made before the level term (design notes, 39). With it, on the tree of
commit e0245e8, `make crossings CROSSING_JOBS=8` ran `dc`, `iq`, `loop`, `load_step`,
`psr` and `line` at the eleven corners and was then stopped: the three `loop` runs at
x_ss_cold_2v0 at no load had found no operating point in 22 minutes (design notes, 41).
The rest of the set (`startup` onwards, with `release_edges` and `rel_trip`, which the
make target now holds) was not run with the level term. What ran, from the runs' logs
(`build/crossings/*.log`), every row met but the pending `psr_floor`:

- `load_step`: undershoot 97.2 to 139.6 mV (x_ss_hot_2v0 highest), overshoot 68.4 to
  75.7 mV, `rail_peak` 1.2692 to 1.2766 V, `ring` 9.5 to 20.0 mV (x_ss_cold_2v0);
- `dc` (`vout_reset`, no mismatch): 1.2002 to 1.2021 V; `psr` at least 33.4 dB
  (x_ss_hot_2v0); `psr_floor` -0.70 to -0.80 dB (missed, as at the five corners); `line`
  at most 2.96 mV;
- `loop`, after the deck's repair (`.option rshunt=1e12`, design notes, 41), at
  x_ss_cold_2v0 and tt only (`signoff sim` of a configuration that includes
  `signoff/crossings.toml`, codes -32, 0 and +31 at 0 and 5 mA): pm 61.2 to 63.7 deg at
  no load at x_ss_cold_2v0 (62.5 deg at code 0 before the level term), the fb pole at
  least 92.5 times the crossover there; tt as in the CI run.

## Runs of 2026-12-25

- Tree: commit 63a6012 with the working tree's changes of issue 16 (static enable); those
  changes were committed as e2a0dfc while the runs went on. The cells' netlists,
  `spice/sescap.spice` and the enable's schematic were the same through every run (their
  checksums, taken at the start, match e2a0dfc). The benches' files last changed at 04:55,
  during the `loop` runs; the decks of the runs made before then (`dc`, `iq`, `loop`) and of
  `load_step`, `startup` and `en_ramp` were compared line by line with e2a0dfc's benches
  and match, but for `iq`'s enable current (row `iq_enable`), which came with e2a0dfc: `iq`
  was run again after the set (below). The measurement code changed at the same time
  (the enable current of `iq`); `dc` and part of the `loop` runs were read by the code
  before that change.
- Command: `make crossings` (mk/crossings.mk), with `CROSSING_REF` naming the reference
  runs below. It runs `signoff sim signoff/crossings.toml BENCH --corner tt,x_... --samples
  0 -j 3` for each regulator bench and `signoff sim signoff/crossings-core.toml BENCH ...`
  for the drawn blocks' benches, writes each bench's printed lines to
  `build/crossings/BENCH.log`, and fails when any run fails (`tools/crossings.py check`).
  It ended in `make crossings: a run failed`: one run of `en_sweep`, whose bench has since
  been mended and run again at every crossing (below).
- Wall time: 2799 s (46 min 39 s) for the set, 16 benches at 11 corners, three jobs on a
  shared machine (load 3 to 11); then `iq` again, 148 s:
  `make crossings CROSSING_BENCHES=iq CROSSING_CORE_BENCHES= CROSSING_OUT=build/crossings-iq`.
  A run of each bench at one crossing corner (x_ss_hot_2v0) took 393 s in all beforehand,
  the estimate that set the list.
- Reference, the five corners of the same tree for the enable's benches (`enable`,
  `iq_off`, `en_ramp`, `en_sweep`, 284 s): `make crossings
  CROSSING_CORNERS=tt,ss_cold,ss_hot,ff_cold,ff_hot CROSSING_BENCHES="enable iq_off en_ramp
  en_sweep" CROSSING_CORE_BENCHES= CROSSING_OUT=build/crossings-five`. For every other row
  the five corners' figures are those of the CI run named under the table.
- The table below is written by `tools/crossings.py table` from the runs' values.csv
  files and logs (`build/crossings/table.md`), and copied into this section unchanged.

## The corners

Ten crossings (`signoff/crossings.corners.toml`), with `tt` run beside them as the tree's
own reference:

| corner | process | input | temperature | passives | why |
|---|---|---|---|---|---|
| x_ss_cold_2v0 | ss | 2.0 V | -40 C | wcs | slow and cold at the high input, as the issue names it: the pass gate swings furthest |
| x_ss_hot_2v0 | ss | 2.0 V | 85 C | wcs | slow and hot at the high input: ss_hot sets the step, release and onset figures on the five |
| x_ff_cold_1v5 | ff | 1.5 V | -40 C | bcs | fast at the low input |
| x_ff_hot_1v5 | ff | 1.5 V | 85 C | bcs | fast and hot at the low input: ff_hot sets the margin and leakage on the five |
| x_ss_bcs_cold_1v5 | ss | 1.5 V | -40 C | bcs | slow with the low passives (less Miller, rail and Cf capacitance, shorter Rz, Rf and divider) |
| x_ff_wcs_hot_2v0 | ff | 2.0 V | 85 C | wcs | fast and hot with the high passives (longer divider and Rf) |
| x_tt_cold_1v8, x_tt_hot_1v8 | tt | 1.8 V | -40, 85 C | typical | typical at both temperature extremes |
| x_tt_1v5, x_tt_2v0 | tt | 1.5, 2.0 V | 27 C | typical | typical at both input ends |

Left out, to hold the set near 45 minutes at three jobs: slow with the low passives hot,
and fast with the high passives cold. The slow process with the low passives was run cold,
where the five corners' settle, line and enable figures are worst; the fast process with
the high passives hot, where the margin, ring and leakage are.

Two benches do not see every part of a corner: `line` sweeps the input from 2.0 to 1.5 V
itself, so its figure at x_ss_cold_2v0 is that of ss_cold and the x_tt_* input ends read as
tt; `hpf_tau` has no supply pin, so x_ff_cold_1v5 is ff_cold's network and x_tt_1v5 and
x_tt_2v0 read as tt.

## The benches

Regulator (`signoff/crossings.toml`, which includes `signoff/sescap.toml`): `dc`, `iq`,
`loop` (at 0 and 5 mA only, each at trim codes -32, 0 and +31, so the rows `trim_pm` and
`trim_fb_pole` are read too: six runs a corner; the `pm` row's 50 uA point was not run),
`load_step`, `psr`, `line`, `startup`, `ilim_onset` (the limit), `enable`, `iq_off`,
`en_ramp`, `en_sweep`, `trim_scan` (the trim), `load_step_zero` (the release path).
Drawn blocks (`signoff/crossings-core.toml`, which includes `signoff/core.toml`: that file
sets its own kind and cannot be included beside the regulator's): `ea_alone`, `hpf_tau`.

Not run, as the issue leaves them out: `model`, `trim_search`, `trim_tb`, `trim_flow`,
`zout`, `startup_slow`, `ilim_short`, and every mismatch sample (`--samples 0`, so the rows
with samples, `vout`, `rail_peak_mc`, `ilim_onset_mc`, `ilim_short_mc`, `boost_rest_*` and
`vout_trimmed_mv`, are not read; `vout_reset` reads the output without mismatch).

An including file may add corners: `signoff validate` accepts `signoff/crossings.toml`
with its `[[corner]]` entries, and `signoff sim` ran a new corner with its process, input,
temperature and passives in the deck's header. The corners sit in a file of their own,
included by both configurations, so that the two lists can't part.

## Results

| row | limit | unit | five corners' worst | tt | x_ss_cold_2v0 | x_ss_hot_2v0 | x_ff_cold_1v5 | x_ff_hot_1v5 | x_ss_bcs_cold_1v5 | x_ff_wcs_hot_2v0 | x_tt_cold_1v8 | x_tt_hot_1v8 | x_tt_1v5 | x_tt_2v0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| iq (tt only) | max 40 | uA | 38.68 | 38.68 | (32.85) | (37.05) | (40.24) | (45.91) | (39.98) | (37.65) | (36.21) | (40.95) | (38.44) | (38.83) |
| pm | min 45 | deg | 51.1 | 56.31 | 62.52 | 53.37 | 60.56 | 51.89 | 61.48 | 52.95 | 61.51 | 52.5 | 56.88 | 56.03 |
| undershoot | max 250 | mV | 143.6 | 116.7 | 106.1 | 139.5 | 97.1 | 128.5 | 104.9 | 130.7 | 101 | 133.6 | 119.1 | 115.2 |
| overshoot | max 250 | mV | 106.2 | 98.05 | 97.89 | 103.2 | 100.4 | 105.5 | 111.7 † | 99.57 | 97.75 | 103.1 | 100.1 | 97.06 |
| psr | min 30 | dB | 32.69 | 35.05 | 33.47 | 33.42 | 36.36 | 36.21 | 35.88 | 33.77 | 35.03 | 34.98 | 34.49 | 35.2 |
| line | max 12 | mV | 2.958 | 2.545 | 2.958 | 2.905 | 2.242 | 2.225 | 2.44 | 2.726 | 2.576 | 2.547 | 2.545 | 2.545 |
| settle | max 50 | us | 14.94 | 11.39 | 11.82 | 11.51 | 12 | 11.18 | 13.35 | 11.11 | 11.63 | 11.16 | 12.87 | 10.87 |
| undershoot_typ (tt only) (stretch) | max 120 | mV | 116.7 | 116.7 | (106.1) | (139.5) | (97.1) | (128.5) | (104.9) | (130.7) | (101) | (133.6) | (119.1) | (115.2) |
| rail_peak | max 1.32 | V | 1.306 | 1.299 | 1.299 | 1.304 | 1.301 | 1.306 † | 1.312 † | 1.301 | 1.299 | 1.304 | 1.3 | 1.298 |
| zero_peak | max 1.32 | V | 1.308 | 1.301 | 1.301 | 1.306 | 1.303 | 1.308 † | 1.313 † | 1.302 | 1.301 | 1.306 | 1.302 | 1.3 |
| zero_undershoot | max 250 | mV | 193.2 | 153.6 | 140.2 | 186.8 | 125.6 | 167.3 | 134.7 | 176 | 132.2 | 176.4 | 157.3 | 151.4 |
| zero_ring | max 25 | mV | **90.29** | **68.53** | 10.1 | **88.17** | 12.78 | **26.49** | 15.9 | **82.6** | 14.77 | **80.7** | **70.66** | **67.91** |
| startup_peak | max 1.32 | V | 1.285 | 1.252 | 1.238 | 1.264 | 1.239 | 1.264 | 1.238 | 1.282 | 1.239 | 1.267 | 1.247 | 1.269 |
| iq_off | max 100 | nA | 51.58 | 2.379 | 0.5902 | 7.563 | 0.6703 | 47.16 | 0.4627 | 51.58 | 0.6459 | 16.22 | 1.926 | 2.537 |
| iq_off_typ (tt only) | max 10 | nA | 2.379 | 2.379 | (0.5902) | (7.563) | (0.6703) | (47.16) | (0.4627) | (51.58) | (0.6459) | (16.22) | (1.926) | (2.537) |
| enable_settle | max 50 | us | 8.575 | 5.695 | 7.221 | 6.471 | 5.345 | 4.756 | 6.127 | 6.423 | 6.108 | 5.503 | 6.184 | 5.513 |
| enable_peak | max 1.32 | V | 1.258 | 1.247 | 1.236 | 1.253 | 1.239 | 1.258 † | 1.238 | 1.253 | 1.237 | 1.255 | 1.247 | 1.247 |
| off_ramp_peak | max 0.1 | V | 0.06743 | 0.04162 | 0.04249 | 0.0611 | 0.02889 | 0.06167 | 0.03063 | 0.0812 † | 0.03626 | 0.06195 | 0.03727 | 0.0441 |
| off_ramp_fast_peak | max 0.3 | V | 0.1128 | 0.08492 | 0.09165 | 0.1119 | 0.06113 | 0.1082 | 0.06239 | 0.1255 † | 0.07526 | 0.1098 | 0.08218 | 0.08823 |
| en_on_v | max 0.9 | V | 0.7195 | 0.6191 | 0.7194 | 0.6102 | 0.624 | 0.516 | 0.7238 † | 0.5171 | 0.672 | 0.5646 | 0.614 | 0.623 |
| en_off_v | min 0.3 | V | 0.4577 | 0.5211 | 0.6028 | 0.5037 | 0.5323 | 0.4369 † | 0.6199 | 0.4163 † | 0.5697 | 0.4722 | 0.5072 | 0.5288 |
| en_crossings | 2 to 2 | crossings | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| ilim_onset | min 6.5 | mA | 7.522 | 8.956 | 8.37 | 7.741 | 10.24 | 9.433 | 9.929 | 8.009 | 9.289 | 8.607 | 8.758 | 8.981 |
| ring | max 25 | mV | 22.27 | 17.52 | 8.748 | 16.87 | 8.458 | 21.79 | 11.34 | 13.98 | 10.93 | 21.94 | 16.95 | 17.62 |
| psr_floor | min 0 | dB | **-0.8642** | **-0.7657** | **-0.6995** | **-0.7087** | **-0.7923** | **-0.796** | **-0.7542** | **-0.7388** | **-0.7581** | **-0.7712** | **-0.7186** | **-0.7762** |
| vout_reset | 1.164 to 1.236 | V | 1.2 to 1.203 | 1.201 to 1.202 | 1.201 to 1.201 | 1.201 to 1.202 | 1.201 to 1.201 | 1.201 to 1.202 | 1.2 to 1.201 | 1.201 to 1.202 | 1.201 to 1.201 | 1.201 to 1.202 | 1.2 to 1.201 | 1.201 to 1.202 |
| iq_decoder (tt only) | max 100 | nA | 7.702 | 7.702 | (0.9573) | (5.683) | (11.67) | (249.6) | (0.9562) | (249.6) | (3.276) | (43.79) | (7.69) | (7.708) |
| iq_enable | max 100 | nA | 87.2 | 51.35 | 39.24 | 52.26 | 49.05 | 65.44 | 49.04 | 52.42 | 44.15 | 58.82 | 42.79 | 57.06 |
| trim_range_mv | min 36 | mV | 38.07 | 38.71 | 38.59 | 38.1 | 39.47 | 38.85 | 39.45 | 38.09 | 39 | 38.45 | 38.68 | 38.72 |
| trim_step_mv | max 1.5 | mV | 1.363 | 1.333 | 1.329 | 1.309 | 1.362 | 1.338 | 1.361 | 1.31 | 1.344 | 1.323 | 1.332 | 1.333 |
| trim_monotonic | max 0 | steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| trim_sel_on | min 0.9 | V | 0.9999 | 1.001 | 1.001 | 1.001 | 1 | 1.001 | 0.9999 † | 1.002 | 1.001 | 1.001 | 1 | 1.001 |
| trim_sel_off | max -0.1 | V | -0.1613 | -0.1614 | -0.1615 | -0.1617 | -0.1611 † | -0.1614 | -0.1611 † | -0.1617 | -0.1613 | -0.1616 | -0.1614 | -0.1615 |
| trim_leak | max 0.1 | steps | 0.007991 | 4.27e-05 | 7.025e-06 | 0.001856 | 3.585e-05 | 0.008024 † | 6.404e-06 | 0.009391 † | 7.156e-06 | 0.002506 | 4.294e-05 | 4.256e-05 |
| trim_pm | min 45 | deg | 49.76 | 54.98 | 61.27 | 52.05 | 59.27 | 50.51 | 60.21 | 51.64 | 60.24 | 51.16 | 55.54 | 54.7 |
| trim_fb_pole | min 30 | x fc | 87.95 | 104.6 | 109.2 | 119.6 | 91.52 | 100.7 | 93.4 | 118.5 | 99.75 | 109.6 | 106.8 | 103.4 |
| hpf_tau | 420 to 680 | ns | 454.3 to 601.7 | 525.4 | 601.7 | 645.5 † | 420.3 † | 454.3 | 424.7 † | 639.4 † | 506.9 | 545.7 | 525.4 | 525.4 |
| ea_gain | min 46 | dB | 48.09 | 48.65 | 48.34 | 48.42 | 48.26 | 48.47 | 48.09 | 48.69 | 48.34 | 48.48 | 48.49 | 48.72 |

Each cell is the row's worst figure over its own points at that corner (both ends for a
band); bold is outside the row's limit; † marks a figure worse than every one of the five
corners; a figure in parentheses belongs to a row that the specification or the project
judges at fewer corners (`iq`, `iq_decoder`, `iq_off_typ`, `undershoot_typ`: tt only) and
is shown for information, not judged. The five corners' worst: the clean-clone CI run of e2a0dfc
(`.ci/run`, 2026-12-25: `signoff run signoff/sescap.toml` for the regulator's rows,
`signoff run signoff/core.toml` for `ea_gain` and `hpf_tau`, whose corners are tt,
ss_cold and ff_hot only), read from their values.csv files by `make crossings-table
CROSSING_REF="<that run>/build/signoff/sescap/spec/values.csv <that
run>/build/signoff/core/spec/values.csv"`. The `en_sweep` column's figures are those of
its second run, with the amended start check (below).

## Misses and moves

Waveforms plotted and read (scratch plots, not committed): the load step's both edges at
tt, x_ss_bcs_cold_1v5, x_ss_hot_2v0, x_ff_hot_1v5 and x_tt_hot_1v8 against CI's ss_cold,
ss_hot and ff_hot of 77c8d20; the release to no load at six crossings against CI's ss_hot
of e2a0dfc; `en_ramp`'s 100 us ramp at five corners; `en_sweep` at six corners, its first
30 us and the whole sweep.

**A run that failed, then mended: `en_sweep` at x_ss_cold_2v0.** In the set's run the
bench's post refused the run: the output was 0.105 V at t = 0, over the 0.1 V that it then
allowed at every point before the sweep. The waveform is a plain discharge from 0.105 V
to 5 mV by 19 us (the divider on the rail), with en at 0. The cause is the operating
point, not the enable: at three of the four cold crossings (not x_ff_cold_1v5) the run's
log shows dynamic gmin stepping, true gmin stepping and source stepping all failing, and
ngspice's transient operating point taking over (x_ss_cold_2v0, x_tt_cold_1v8,
x_ss_bcs_cold_1v5), leaving the rail at 0.105, 0.065 and 0.027 V. A hand run of the deck
at x_ss_cold_2v0, printing the operating point, has the enable off (pass gate 2.0 V at
the input, en_v 1.7 nV, enb_v 2.0 V, the first stage's node x 1.987 V), fb at 0.174 V
above the rail's 0.105 V, and every select line at 0 V (the decoder through d_cosim
gives no output in an operating point; design notes, 27). Mended in the bench: its post
now asks the output to be under 0.1 V over the 10 us before the sweep (`en_sweep`'s deck
and `sescap.measure en_sweep`, with pytest cases of a rail still discharging before that
window and of a run with no such window); the rail with en low on input ramps is
`en_ramp`'s to judge. Run again at every crossing with the amended bench (`make crossings
CROSSING_BENCHES=en_sweep CROSSING_CORE_BENCHES= CROSSING_OUT=build/crossings-ensweep`,
65 s, 2026-12-25): on at 0.719 V, off at 0.603 V, two crossings at x_ss_cold_2v0, and
every corner within the rows' limits (the table).

**`zero_ring`, missed at seven of eleven corners**: 26.5 (x_ff_hot_1v5) to 88.2 mV
(x_ss_hot_2v0) against 25 mV, 68.5 mV at tt; the row is on `signoff/pending` (three
recorded attempts, design notes 17) with 9.3 to 90.3 mV over the five corners (CI run of
77c8d20). No crossing is worse than the five corners' worst. The waveforms show the
pending list's mechanism at every corner that misses: after the release's peak the output
sits on a hump near 1.28 V for about a microsecond, and a turn on its way down counts as
ring; no new oscillation.

**`psr_floor`, missed at every corner**: -0.70 (x_ss_cold_2v0) to -0.80 dB (x_ff_hot_1v5)
against 0 dB, inside the five corners' -0.65 to -0.86 dB (pending, design notes 10).

**Rows judged at tt only, beyond their limits at crossings, not judged there**: the
no-load current `iq` is 45.9 uA at x_ff_hot_1v5, 40.9 uA at x_tt_hot_1v8 and 40.2 uA at
x_ff_cold_1v5 (40 uA at tt; the specification sets it at typical only); the decoder's
share `iq_decoder` 249.6 nA at x_ff_hot_1v5 and x_ff_wcs_hot_2v0 (100 nA); `iq_off_typ`
16.2 nA at x_tt_hot_1v8 (10 nA at tt; the row `iq_off`, at most 100 nA, holds at every
crossing, 51.6 nA worst). For information only.

**Moves beyond the five corners, all rows still met**:

- `hpf_tau` at x_ff_cold_1v5: 420.3 ns against the band's 420 ns floor, 0.3 ns to spare.
  The network has no supply pin, so this is the figure of ff_cold, a sign-off corner that
  `signoff/core.toml` does not run (it runs tt, ss_cold and ff_hot: 454 to 602 ns). The
  slow process with the low passives reads 424.7 ns; the hot corners with the high
  passives 645.5 ns (x_ss_hot_2v0) and 639.4 ns (x_ff_wcs_hot_2v0), under 680 ns. The band
  was set with 7 to 13 % to spare over the three corners that the core's sign-off runs;
  at ff_cold that spare is gone.
- The release of the specification's step at x_ss_bcs_cold_1v5: `rail_peak` 1.3119 V and
  `overshoot` 111.7 mV (1.3059 V and 106.2 mV worst on the five corners, ss_hot, CI run of
  77c8d20), and `zero_peak` 1.3126 V (1.3075 V). The waveform has a sharper first peak at
  the end of the 500 ns edge and a faster recovery than ss_cold or ss_hot: the slow loop
  with the low capacitances (the bcs Miller and rail capacitors of cap_cmim) lets the same
  release charge lift the rail further before the release path and the amplifier catch
  it. 8 mV are left under 1.320 V; with the trim at +31 (design notes, 33) this corner
  would be the first to look at.
- The output with en low on the input's ramps at x_ff_wcs_hot_2v0: `off_ramp_peak` 81.2 mV
  on the 100 us ramp (67.4 mV worst on the five, ff_hot; at most 100 mV) and
  `off_ramp_fast_peak` 125.5 mV on the 10 us ramp (112.8 mV; at most 300 mV). The bump
  comes early on the ramp, with the input near 0.4 V, before the enable's pull-up holds
  the pass gate; the fast hot process lets the pass device conduct first, and the high
  passives' longer divider discharges the rail more slowly (x_ff_hot_1v5, the same
  process and temperature with bcs passives, peaks at 61.7 mV).
- `en_off_v` at x_ff_wcs_hot_2v0 and x_ff_hot_1v5: 0.416 and 0.437 V (0.458 V on the five,
  ff_hot; at least 0.3 V): the enable turns off lower on the fast hot process;
  `en_on_v` at x_ss_bcs_cold_1v5: 0.724 V (0.7195 V, ss_cold; at most 0.9 V).
- `pm` at x_ff_hot_1v5: 51.9 deg, and `trim_pm` 50.5 deg at code -32 (51.1 and 49.8 deg on
  the five corners, ff_hot, CI run of 77c8d20): not below the five corners.
- `iq_enable`, the enable's current while on: 39.2 to 65.4 nA (x_ff_hot_1v5) against
  100 nA, inside the five corners' 29.4 to 87.2 nA (CI run of e2a0dfc).

Every other row sits inside the five corners' span at every crossing, or moved by less
than the spread of the five corners.
