# Sescap review table

Each finding of the plan's design review (Design review of the Sescap plan, sections
Serious and Minor, R1 to R12) and each case of the second review of the plan, with the
run or test that covers it and its status now. Rows R1, R2, R3, R4 and R12 are brought
up to the drawn core (the runs of the section "Review of the first cut" below), rows R9
and R10 name their own run on the drawn core; the others keep the figures of the first cut, from the runs named here, on the schematic
netlists before the D1 repair, on 2026-12-24:

- **full run**: `make test`, that is `signoff run signoff/sescap.toml` (every row at every
  corner, 50 mismatch samples of `dc` at each corner and load);
- **block run**: `signoff sim signoff/sescap.toml ea_gain boost_ramp pass_dc --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot`, and the same for `boost_rest`;
- **mismatch step runs**: `signoff sim signoff/sescap.toml load_step --corner tt --samples 300`,
  and the same at ss_hot;
- **mismatch rest runs**: `signoff sim signoff/sescap.toml boost_rest --corner C --samples 300`
  at ss_cold, tt and ff_hot.

## Serious

| finding | run or test | status now |
|---|---|---|
| R1 crossover window: no-load phase margin against PSR | rows `pm` (iload 0 at ss_hot and ff_hot) and `psr` (ss_cold, ss_hot) in the full run of the drawn core; `pass_dc` in the block run | met on the extracted core: pm 51.3 deg at ff_hot and no load (56.7 at tt), psr 32.7 dB (ss_hot) to 37.1 dB; divider 50 kOhm (21.8 to 27.2 uA over corners, `pass_dc`), Cc 8 pF with Rz 3.7 kOhm and Cz 8 pF across it (design notes, 4 and 8), constant-gm bias on rppd; pass device saturated at 1.5 V (first cut's `pass_dc`: VSD,sat 0.14 V at ss_cold, 0.16 V at ss_hot, gate at 0.60 and 0.70 V) |
| R2 boost timing budget | `boost_ramp` corner runs; row `undershoot` in the full run | budget missed, now by design: the boosts were cut to K = 5 and 4 to damp the ring (D1 below); the dip boost peaks at 5.2 (ss_cold) to 13.3 uA (ff_hot) and is at -0.07 to 5.4 uA 30 ns into the -3.6 mV/ns ramp. The undershoot row is 91.9 to 142.1 mV on the extracted core (limit 250), 115.2 mV at tt (stretch 120). Listed in signoff/pending as boost-budget |
| R3 a dip must turn a device on | `boost_ramp` corner runs, both directions | met in direction and polarity: a dip draws current out of the gate (peak 5.2 to 13.3 uA), a rise pushes current in (peak 13.5 to 19.6 uA); speed as R2 |
| R4 boost path inside the loop | rows `boost_rest_gb` and `boost_rest_cb` (30 mismatch samples at ss_cold, ss_hot and ff_cold) and `pm` at every corner and load (the probe crosses the boost path, which sits at rest) in the full run | met: at most 0.038 uS at 1 MHz and 0.27 fF at 10 kHz over the 90 samples (limits 15 uS, 2 pF); net output current at rest -0.019 to -0.039 uA (`boost_ramp` rest_ua); phase margin 51.3 to 90.3 deg over all corners and loads |
| R5 AC benches could pass a dead circuit | `loop` and `psr` decks: `.op` with `.nodeset`, operating point written and asserted by the post step (vout 1.2 V +/- 30 mV, bias branch 0.6 to 1.8 uA, both runs of `loop`); tests `tests/test_loop.py` and `tests/test_psr.py` (dead operating point, no crossover); `boost_rest`: bias branch 0.6 to 1.8 uA and vhp at 0.2 to 1.2 V asserted in the deck; the `model` bench: the same two asserted before it takes the amplifier's tables | built and tested; the tests pass. The vhp check of `boost_rest` came from the final review (design notes, 15): with the HPF's bias cut, the bench had printed a passing 0.057 uS and 9 fF (hand run of one ss_cold sample); it now refuses that run, and the 90 samples of the rows read as before (`signoff sim signoff/sescap.toml boost_rest --corner ss_cold,ss_hot,ff_cold --samples 30`, 2026-12-24) |
| R6 an oscillating output could pass the DC rows | `dc` and `iq` refuse above 2 mV p-p, `load_step` above 1 mV in the 2 us before each edge and in the last 2 us; tests in `tests/test_transient.py` (oscillating dc, iq and load-step outputs) | built and tested. In the full run every one of the 500 `dc` mismatch runs was quiet; in the mismatch step runs all 300 samples at tt and all 300 at ss_hot were quiet before both edges and at the end (undershoot 94.5 to 115.6 mV at tt, 113.3 to 136.2 mV at ss_hot; overshoot 93.8 to 118.2 and 110.3 to 134.2 mV). Two limit cycles found while designing are in the design notes (1, 2) |
| R7 line and DC error rest on the amplifier's own gain | `ea_gain` in the block run; row `line` in the full run | met: 48.0 to 49.0 dB with the gate at 0.3 V, 53.8 to 55.8 dB at vin - 0.5 V; line 2.2 to 2.9 mV (limit 12) |

## Minor

| finding | run or test | status now |
|---|---|---|
| R8 HPF bias through Rf | the HPF cell: ib enters at the diode XM1, Rf (XR1) runs from vhp to the diode, so no DC flows in Rf | built so; standing boost current as R4 |
| R9 noise budget of the boost path | the `model` bench's noise figures at every corner in the CI run of 2026-12-24 (`.ci/run` on a fresh clone): `.noise` of the amplifier with its bias and its boost network at rest, of the same with vhp held ideal, and of the amplifier alone, each through the measured closed loop, 100 Hz to 100 kHz at 5 mA; row `noise` (stretch, tt) | met: the boost path adds 0 uVrms to the printed digits at every corner (the quadrature difference of the first two), the bias 0.12 to 0.19 uVrms; the output noise is 28.0 uVrms at tt (23.1 to 32.7 over the corners), and the whole regulator's `.noise` gives the same to 0.01 % |
| R10 a step-recovery model would fail the model row | `sescap/model.py`: the undershoot is a charge balance on the rail, the gate and the Miller node in time (scipy `solve_ivp`), with the amplifier and the boost as measured tables and the amplifier's delay fitted on `boost_ramp`; row `model_undershoot` at every corner in the CI run of 2026-12-24; pytest `tests/test_model.py` (a linear loop against its closed form, a boost of known current and delay against a hand-worked figure) | met: 0.5 % (ss_cold) to 6.2 % (ff_hot), 4.0 % at tt (limit 25 %); design notes 13 and 14 record the model's two failures on the way |
| R11 pass device sized at ss_cold only | `pass_dc` at ss_cold and ss_hot in the block run | met: both saturated (R1 row), gate 0.60 and 0.70 V |
| R12 ringing after a step | `load_step` reports the opposite excursion after each edge (dip_up_mv / rise_up_mv, dip_down_mv / rise_down_mv), the settling time, and now ring_mv (review D1), an own row | ring_mv at most 15.2 mV (ff_hot) on the extracted core (limit 25); the dip after the release 0 to 11.3 mV (ff_hot) |

## Second review of the plan

| case | run or test | status now |
|---|---|---|
| 1. After the release only the first peak was judged, hiding a deep dip or a limit cycle | `load_step` takes undershoot and overshoot as the largest dip and rise after either edge, each against its own pre-edge level, and refuses unless the last 2 us (50 uA, after the release) are quiet within 1 mV; test `test_deep_dip_after_release`; planted case `first_peak_only` (signoff fault) | fixed in the measurement. Shortest run that shows it: `load_step` at the five corners gives a dip after the release of at most 28.2 mV (full run), and at most 27.5 mV (tt) and 36.2 mV (ss_hot) over the mismatch step runs: the design does not show the case, and the bench now would |
| 2. `startup` measured settling to whatever level the run ends at | `startup` refuses unless the last 5 us are quiet within 2 mV and their mean lies within 1.164 to 1.236 V; tests `test_startup_stuck_at_input_level_fails` and `test_startup_never_starting_fails`; planted case `any_final_level` (signoff fault) | fixed in the measurement. The design settles in 9.4 to 11.8 us (full run). With the start-up device removed (a hand run), the bias did not start at ss_cold within 100 us and the output stayed near 0.62 V: the bench refuses such a run |

## Review of the first cut (design review, "Review of the first cut", D1 to D7)

Runs named below, all on 2026-12-24: the **full run** is `make test` (`signoff run
signoff/core.toml` and `signoff run signoff/sescap.toml`; `sescap_ea` and `sescap_hpf`
extracted from their layouts, `sescap_bias` and `sescap_pass` from their schematics);
**corner runs** are `signoff sim signoff/sescap.toml BENCH --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` on the same netlists.

| finding | run or test | status now |
|---|---|---|
| D1 the loading edge rang near 20 MHz; PSR under 0 dB there | rows `ring` (`load_step.ring_mv` at most 25 mV) and `psr_floor` (`psr.psr_min_db` at least 0 dB, 10 Hz to 100 MHz, 5 mA) at every corner in the full run; bench `zout` (corner runs at 50 uA and 5 mA); tests `tests/test_transient.py` (ring on known waveforms, and `tests/cases/ring_below.cir`, the review's case: a ring entirely below the pre-edge level, rise_up 0 mV, ring 80 mV), `tests/test_psr.py`, `tests/test_zout.py` | ring fixed at its cause (design notes, 8): boosts K = 5 (dip) and 4 (rise) instead of 18 and 20, Cz = 8 pF across Rz (3.7 kOhm). ring_mv 0 to 15.2 mV (ff_hot) in the full run, from 52 to 146 mV; 13.7 to 19.3 mV over 10 mismatch samples at ff_hot (`signoff sim signoff/sescap.toml load_step --corner ff_hot --samples 10`). |Zout| at 5 mA: a broad 38 to 47 Ohm at 7 to 10 MHz, from 80 to 98 Ohm with Q 1.0 to 1.2 near 20 MHz. PSR floor **missed**: -0.59 to -0.79 dB at 5.6 to 7.1 MHz (from -3.0 dB at 18 MHz), three attempts in design notes 10; in signoff/pending |
| D2 the schematics were generated grids | the four leaves in `xschem/` are drawn schematics (supplies top and bottom, wires, matched devices side by side, a reason beside each device), the one source of each leaf; `make netlist` netlists them; `make schematic-png` renders them into `docs/`; tests `tests/test_schematics.py` (ports in the symbol's order, kit HV devices only, a reason text beside each device, every pin on a wire, the netlists solve under the top level) | fixed: `tools/spice2sch.py`, `tools/compare_netlist.py` and `cells/` are gone. Before they went, each new netlist was compared device by device with the old SPICE cell (a scratch script, not kept): equal but for the D6 devices |
| D3 `make netlist` failed on a fresh clone before `make venv` | `make netlist` needs no Python environment now; run on a fresh copy with an empty HOME and with HOME unset; `.ci/run` on a fresh clone | fixed |
| D4 the dead zone under mismatch was checked by hand only | rows `boost_rest_gb` (at most 15 uS at 1 MHz) and `boost_rest_cb` (at most 2 pF at 10 kHz), 30 fixed-seed mismatch samples at ss_cold, ss_hot and ff_cold, in the full run | met: at most 0.038 uS and 0.27 fF over the 90 samples |
| D5 the planted faults were not on the pending list | `[[fault]]` miller_cap_one_unit in `signoff/sescap.toml` (Cc drawn with one 2 pF unit: the pm row fails at every corner, 19.2 (ff_hot) to 27.4 deg (ss_cold) at no load in `signoff sim signoff/sescap.toml loop` at the five corners on a patched copy); `[[fault]]` input_finger_crossed in `signoff/core.toml` (a finger of XM1 wired to b in the layout script: LVS refuses it) | both built and caught in the full run. The model's circuit fault, `[[fault]] divider_digits_swapped` in `signoff/sescap.toml` (the divider's top unit 38.1 um long instead of 31.8 um), is caught in the full run (`.ci/run` on a fresh clone of 653497e, 2026-12-24; the same in the run of 0580957): the vout row's mean + 3 sigma reads 1.2315 to 1.2502 V, over 1.236 V at every corner and load; the ratio the model reads falls from 0.8333 to 0.8069 (a run of the patched copy at tt) |
| D6 the bias's start-up device at ff_cold | hand runs of the whole regulator with 0 V ammeters on XS1 and XS3 at the five corners; `startup` in the full run | fixed (design notes, 11): XS1 0.3/100 um, XS2 4/1 um; s at 2 to 8 mV, XS3 at most 10 fA, XS1 27 to 118 nA; settling 9.4 to 13.1 us |
| D7 Iq over corners | `iq` corner runs | stated in the README and the datasheet: 32.4 (ss_cold) to 46.0 uA (ff_hot), 38.6 uA at tt (the row, at most 40 uA), in the corner run of 2026-12-24 with the limit, the enable and the release path (31.7 to 44.5 uA, 37.6 uA at tt, before them) |

The drawn core: `signoff run signoff/core.toml` in the full run ends SIGNOFF PASS: DRC
no violation and LVS match for both blocks, the amplifier's gain with out at 0.3 V 48.1
to 48.7 dB (at least 46) and the network's time constant 454 to 602 ns (420 to 680) at
tt, ss_cold and ff_hot, each block alone.

## Review of the drawn core, the model and the datasheet (E1 to E3), and of the plan for the modes (M2, M4, M5)

Runs named below, all on 2026-12-24: the **full run** is `.ci/run` on a fresh clone
(`make test`: `signoff run signoff/core.toml`, then `signoff run signoff/sescap.toml`
with `sescap_ea` and `sescap_hpf` extracted and `sescap_bias`, `sescap_pass`,
`sescap_en`, `sescap_ilim` and `sescap_rel` from their schematics); **hand runs** are
CI's own decks with one element changed, in a scratch folder, named in the design notes.

| finding | run or test | status now |
|---|---|---|
| E1 every release took the rail over 1.32 V | the release path `sescap_rel` (design notes, 16); rows `rail_peak` (`load_step.peak_v`, every corner), `rail_peak_mc` (10 fixed-seed mismatch samples at ss_hot and ff_hot), and on the new bench `load_step_zero` (0 to 5 mA to 0): `zero_peak`, `zero_undershoot`, `zero_ring`; the specification's `undershoot` and the project's `ring` rows; pytest cases of peak_v on known waveforms (`tests/test_transient.py`) | met but one: `rail_peak` 1.2975 to 1.3063 V (from 1.34 to 1.40 V), 1.2886 to 1.3131 V over the 20 mismatch samples; `zero_peak` 1.2995 to 1.3079 V (from 1.36 to 1.42 V); `zero_undershoot` 118.9 to 192.3 mV; `ring` 8.1 to 22.1 mV. **Missed** then: `zero_ring` 68.4 (tt), 90.2 (ss_hot) and 26.8 mV (ff_hot) after three recorded attempts (design notes, 17; 41 to 76 mV before the release path); met since the level term, 12.7 to 18.4 mV (section "The release path and CI's time" below). The step's undershoot rose 0.5 to 0.8 mV (92.7 to 142.9 mV against 91.9 to 142.1), also in signoff/pending |
| E2 no row read the start-up's peak | rows `startup_peak` (`startup.peak_v`, 10 us ramp) and `startup_peak_slow` (new bench `startup_slow`, 100 us ramp), 0 and 5 mA, every corner; pytest `test_startup_peak_known_answer` | met: 1.2037 to 1.2845 V (10 us, worst ff_hot no load) and 1.208 to 1.2675 V (100 us) |
| E3 the model's noise used the regulator's own loop gain | `sescap/model.py` `loop_gain`: a nodal solve of the gate, gz, rail and amplifier-output nodes from the block parameters, broken where the probe breaks it; the `model` bench prints its margin and crossover at 0 and 5 mA beside the `loop` bench's and takes the noise through it; pytest cases (a two-pole loop in closed form, the Miller pole split with Rz, Tian's two runs on the same network in ngspice) | built: the model reads 1.2 to 4.1 deg more margin than the bench, crossover within 1 % (design notes, 23), and the noise agrees within 0.05 %; datasheet, section "Model" |
| M2 a threshold from the bias current spends the limit's window | `sescap_ilim`: replica 1/640 into an rppd resistor against vref at a gate; rows `ilim_onset`, `ilim_short`, `ilim_recover`, `ilim_recover_peak` at every corner, `ilim_onset_mc` (ss_hot) and `ilim_short_mc` (ff_cold) in 10 mismatch samples; planted fault `ilim_replica_ten_wide`; pytest `tests/test_ilim.py` | met: onset 7.52 to 10.45 mA (7.16 mA least over the samples), short 9.12 to 11.72 mA (12.88 mA most), recovery 2.39 to 8.36 us, recovery peak 1.2035 to 1.2573 V |
| M4 an overshoot from the settled level is not 1.32 V | every peak row above is an absolute level: `rail_peak`, `rail_peak_mc`, `zero_peak`, `startup_peak`, `startup_peak_slow`, `enable_peak`, `ilim_recover_peak` (at most 1.320 V) | met at every corner and sample run; the highest, 1.3131 V, is a mismatch sample of the release at ss_hot |
| M5 clamping the start-up's node leaks through XS1 | `sescap_en` and the bias's enable: XS1's gate is switched by enb_v, p held at the input, n1 and s at vss; rows `iq_off` (every corner) and `iq_off_typ` (tt); planted fault `en_shifter_no_pull` (with the static enable, `en_pullup_to_vss`: section "The enable" below); pytest `tests/test_enable.py` | met: 0.47 to 56.3 nA over the corners (ff_hot highest, the pass device's own leakage there), 2.48 nA at tt (limit 10). The open weakness of that run (en held at 0.2 to 0.3 V on a 1 ms input ramp powered up on at the hot corners, design notes, 24) is closed by the static enable: section "The enable" below; in the full run of e2a0dfc the off current is 0.46 to 51.6 nA, 2.38 nA at tt |

## The trim (design review, section "Review of the plan for the modes": M1 and the tap switches)

Runs named below: the **full run** is `.ci/run` on a fresh clone of
commit 77c8d20 (`make test`, 2026-12-25), with the decoder `sescap_trim` taken through
the OpenROAD flow and simulated at transistor level or through d_cosim as the
datasheet's section "Trim" lists.

| finding | run or test | status now |
|---|---|---|
| M1 a 5-bit trim can't give 30 mV each way in steps of 2 mV | 6 bits, two's complement, code 0 at 5/6 (`rtl/sescap_trim.sv`, `xschem/sescap_pass.sch`: 64 fine units of 1/32 of a main unit); rows `trim_range_mv`, `trim_step_mv`, `trim_monotonic` on `trim_scan` at every corner; `vout_trimmed_mv` on `trim_search`, 30 fixed-seed mismatch samples at every corner; the untrimmed rows `vout` (50 samples) and `vout_reset` (nominal) at code 0; planted fault `trim_adjacent_swap` (two adjacent taps' select lines exchanged in the RTL; the testbench's row `trim_tb_failures` fails); pytest `tests/test_trim_scan.py`, `tests/test_trim_search.py` | met: range 38.07 (ss_hot) to 39.51 mV each way, largest step 1.308 to 1.363 mV, no step at or below 0; trimmed output within 1.006 (ff_cold) to 1.348 mV (ss_hot) of 1.200 V over 150 samples at 0 and 5 mA |
| Lesser: the tap switches' on-resistance costs margin (fb pole at least 30 times the crossover; well at vout, or LV devices) | sg13_lv_pmos 2/0.13 um with its well at `vout`; rows `trim_pm` (no load, codes -32 and +31) and `trim_fb_pole` (codes -32, 0, +31) on `loop`, `trim_sel_on`, `trim_sel_off` and `trim_leak` on `trim_scan`, at every corner | met: fb pole 88 (ff_cold, +31) to 139 times the crossover; margin 49.8 deg at worst (ff_hot, -32; 51.1 deg at code 0), with the decoder on its own 1.2 V in the loop runs (design notes, 32; on `vout`, in the run of 480d39c, 119 to 200 times and 50.0 deg); selected switch 1.0 V source to gate, the others -0.16 V; the off switches' leakage moves the output by 0.008 of a step at ff_hot |
| The decoder (architecture, "Beyond the specification": decoder) | command benches `trim_tb` (Icarus, RTL and the routed gate netlist: every code up and down, the reset code, x or z lines after a settle from time 0) and `trim_flow` (the flow's reports) with rows `trim_tb_failures`, `trim_tb_gl_failures`, `trim_tb_unknown`, `trim_tb_gl_unknown`, `trim_drc`, `trim_unconnected`, `trim_antenna_cells`; row `iq_decoder` on `iq` | met: 0 wrong and 0 unknown lines in each; 0 routing violations, 0 unconnected nets, no antenna cell; 99 cells, 884 um2; slack 18.6 and 19.4 ns (slow, fast) against a 20 ns max-delay with a 5 % derate (printed, no row yet: the issue on the enable adds it); 7.7 nA of supply current at tt |

## The enable (design review, section "Review of the modes": F1, F4, G1, G2, G4)

Runs named below: the **full run** is `.ci/run` on a fresh clone of commit e2a0dfc
(`make test`, 2026-12-25; exit 0 in 40 min 0 s with other simulations on the machine),
with `sescap_en` simulated from its schematic; the **crossing runs** are `make crossings`
outside CI (`docs/crossings.md`); **hand runs** of the enable's first stage alone are in
the design notes, 34 to 37.

| finding | run or test | status now |
|---|---|---|
| F1 with en low the regulator powers itself up on a slow input ramp | `sescap_en` made static: no latch, no node fed back, R1 against N1, two inverters on the input; bench `en_ramp` (en at 0 and 0.3 V, trim at all ones, the input 0 to vdd and back in 10 us, 100 us and 10 ms), rows `off_ramp_peak` (100 us and 10 ms, at most 0.100 V) and `off_ramp_fast_peak` (10 us, at most 0.300 V) at every corner; the enable's rows `iq_off`, `iq_off_typ`, `enable_settle`, `enable_peak` kept; bench `en_sweep` with rows `en_on_v`, `en_off_v`, `en_crossings` (its post refuses a start that does not reach a quiet, regulated output before en's top, or an output not off again at the end) and `en_sweep_peak` (added after the full run: 1.2473 V at tt, 1.2578 V at ff_hot from its raw files); planted fault `en_pullup_to_vss` (R1's top on vss: `iq_off` fails at every corner, 32 to 46 uA in a run of the patched copy); pytest `tests/test_enable.py` | met in the full run: at most 5.0 mV on 10 ms ramps and 67.4 mV on 100 us ramps (ff_hot, en at 0.3 V), where the latch reached 0.66 to 0.70 V; on at 0.530 (ff_hot) to 0.720 V (ss_cold), off at 0.458 to 0.578 V, two crossings at every corner; off current 0.46 to 51.6 nA, 2.38 nA at tt; the crossing runs within the rows at ten more corners (81.2 mV and 0.416 V at the fast hot corner with the high passives) |
| G1 a ratioed first stage sized at the full input fails on the ramp | the pull-up is resistive (R1, 16 rhigh units, 35 MOhm at tt): hand runs of hv devices showed no MOS pull-up that wins ten times each way at ff_hot from 0.6 V of input (design notes, 34); the stage's ratio is stated in `xschem/sescap_en.sch` from a hand run at every corner, 0.6 to 2.0 V; the enable's current while on, row `iq_enable` (at most 100 nA, every corner) | met: with en at 0.3 V x is at most 2.6 % below the input (ff_hot, 0.6 V: R1 wins 37 times), with en at 0.9 V at most 0.20 % of it (N1 wins about 500 times) (hand runs); enable current 29.4 to 87.2 nA (ff_hot), 51.4 nA at tt (full run) |
| G2 on a 10 us input ramp the rail rises with en low | R1's body at the input (to be drawn over an n-well tied to it) (over the substrate the regulator switched on during the ramp, design notes, 35); inverters ratioed 16 to 1 and NC on en_v (design notes, 36); PU ten times wider, 20 um (design notes, 37); row `off_ramp_fast_peak` | met: 70.9 to 112.8 mV on 10 us ramps over the corners (ff_hot highest), where the latch gave 0.13 to 0.29 V; 125.5 mV at the fast hot crossing with the high passives |
| G4 with en low, the decoder's inputs can feed the rail | `en_ramp` holds trim at all ones from a 1.2 V supply of its own with the decoder at transistor level on vout (`sescap`, the flow's netlist on the kit's cells); the flow's rows `trim_antenna_cells` (no `sg13g2_antennanp`, 0) and `trim_antenna_violations` (0); the decoder's eight cells (sg13g2_and2_1, buf_1, nand2_1, nand3_1, nor2_1, nor2_2, nor2b_2, nor4_2) are MOS devices only in the kit's SPICE, their inputs gates (the kit's one diode, dantenna, is in sg13g2_antennanp) | met: the rail with en low and trim at 1.2 V stays at the figures of F1; in a hand run of the 100 us ramp at tt the trim drivers' supply gave 1.06 nA (the inverters' own leakage) and the decoder's supply current stayed within 0.1 nA either way |
| F4 benches drive en from an ideal source | `benches/drivers.inc`: en and trim[5:0] from the kit's `sg13g2_inv_1` on a 1.2 V logic supply of its own (1.73 kOhm high, 0.98 kOhm low, 0.08 to 0.13 ns edges at tt, hand run); where a bench sets en at the logic's limits (0.3, 0.9 V) or sweeps it (`iq_off`, `enable`, `en_ramp`, `en_sweep`), an ideal source through 1.7 kOhm with 0.1 ns edges; the datasheet's pins table says which | every bench of the full run; in runs of each bench at tt in a copy of 63a6012 with and without the drivers (signoff sim, 2026-12-25) the figures agreed to the digits printed but the start from en's, 0.7 ns earlier with the 0.1 ns edge; the full run's figures, with the static enable as well, are in the datasheet |
| The decoder's checks as the specification words them | `trim_tb`'s reset test (select lines x or z after a settle from time 0 with trim at the reset code: rows `trim_tb_unknown`, `trim_tb_gl_unknown`), the flow's rows `trim_slack_slow` and `trim_slack_fast` (worst max-delay slack from trim to sel_n at the slow and fast Liberty corners, extracted parasitics, 5 % derate, at least 0) beside `trim_drc` (0) | met: 0 and 0 unknown lines; slack 18.6 ns (slow) and 19.4 ns (fast); 0 routing violations |

## The release path and CI's time (design review, section "Review of the modes": F2, F3, G3, G5)

Runs named below: the **full run** is `.ci/run` on a fresh clone of commit e0245e8
(`make test`, 2026-12-25; exit 0 in 28 min 21 s), with `sescap_rel` simulated from its schematic; **hand runs**
are the release_edges and load_step decks of `signoff sim` run folders with a trial level
term added to the copy's netlist (design notes, 39).

| finding | run or test | status now |
|---|---|---|
| F2 the release path fires on slope only, late on slow edges, and chatters | the level term in `sescap_rel` (a pair on fb and ref, a sink of its own, a copy into the slope path's tail mirror, CF from vout; design notes, 39); bench `release_edges` (5 mA to 50 uA and to 0, edges of 0.5, 1, 2 and 5 us as an `at` parameter, codes 0, -32 and +31) with rows `release_peak` (at most 1.320 V) and `release_ring` (at most 25 mV), every corner; row `ring_mc` (`load_step.ring_mv` in each of the 10 fixed-seed mismatch samples at ss_hot and ff_hot); rows `ring`, `rail_peak`, `rail_peak_mc`, `zero_peak`, `zero_undershoot`, `zero_ring`, `undershoot`, `overshoot`, `pm`, `psr` re-run; pytest `tests/test_release.py` (known peaks, rise and ring in either order, the code's own level, refusals of a run not quiet, not regulating or too short, bad raw files) | met but the ring after 5 us releases: `release_peak` 1.2096 to 1.3184 V over the 120 cases (worst ss_hot, code +31, 0.5 us to no load; 1.381 V with the slope term alone, 2 us at code +31, ss_hot); `ring_mc` 15.6 to 22.6 mV (30 to 35 mV in 9 of 20 before); `ring` 12.0 to 18.2 mV; `rail_peak` 1.2681 to 1.2778 V and in mismatch at most 1.2847 V; `zero_peak` at most 1.2782 V; `zero_undershoot` at most 193.2 mV; `zero_ring` 12.7 to 18.4 mV, met (68.5 to 90.3 mV before; it leaves `signoff/pending`); undershoot 93.4 to 143.7 mV, overshoot 66.2 to 78.1 mV (98.1 mV at tt and 106.2 mV at ss_hot before); pm at least 51.1 deg; PSR at least 32.7 dB. **Missed:** `release_ring` 25.3 to 32.3 mV in nine of the 120 cases, all 5 us releases to no load (at most 21.0 mV after 0.5 to 2 us), after three recorded attempts (design notes, 39), on `signoff/pending` |
| G3 a level fixed in volts has no threshold that works with the trim | the level is sensed at fb against ref, so the trim code and the reference's error cancel (the trip follows the settled output at every code); `release_peak` at codes -32 and +31; block bench `rel_trip` (the bias, the high-pass network and the release path, vout held at 1.2 V, fb swept) with row `release_trip` (40 to 50 mV above the settled output, every corner); its gate in fb's pole budget, row `trim_fb_pole`; pytest `tests/test_release.py` (rel_trip's known answers and refusals) | met but the trip band: `release_peak` at code +31 (settled output 1.239 to 1.242 V) at most 1.3184 V and at -32 at most 1.2391 V, where a level fixed in volts would sit on at rest or too high; `trim_fb_pole` at least 84 times the crossover (88 before the level term's gate on fb). **Missed:** `release_trip` 35.0 mV at tt, 27.4 (ss_cold) to 42.1 mV (ff_hot): the weak-inversion offset n Ut ln 2 spans more than the 10 mV band over -40 to 85 C; the ratios that centre it in the band at the hot corners took `release_peak` over 1.320 V (design notes, 39); on `signoff/pending` |
| G5 the no-load budget was split over two tables that disagree | one line: the level term's supply at rest, row `release_rest` (at most 0.6 uA at tt, `rel_trip`), within the no-load row `iq` (at most 40 uA at tt; the plan's 39.5 uA in all) | met: the level term 0.46 uA at tt (`release_rest`; 0.32 to 0.63 uA over the corners in the same run's `rel_trip`), the no-load current 39.20 uA at tt (38.68 uA before), within the plan's 39.5 uA and the specification's 40 uA |
| F3 CI takes 36 minutes, 27 of them one planted fault | every planted fault aimed at a short row (the divider's at `vout_reset`, ten runs, since the trim's issue); the trim search by bisection (since the trim's issue); this issue's cuts: `dc` from an 80 us run that ramped the input to an 8 us run from the operating point, `load_step` and `load_step_zero` 60 to 40 us, `startup` 100 to 60 us, `startup_slow` 200 to 135 us, `release_edges` 12.5 to 17 us a case, each from the full run of the working tree whose figures they keep (the benches' comments state the differences); `.ci/run` timed on a clean clone | met: the full run took 28 min 21 s on 8 cores (the run of de84180, before the cuts to `dc` and `startup_slow`, 29 min 24 s; that of 31df8b6 30 min 56 s, over, so `dc` was cut again, design notes, 42: the run of b363a52 26 min 40 s); the regulator's rows 23 min 53 s, its seven planted faults 2 min 7 s, pytest 53 s; the longest items in CPU time: `dc` (510 runs), the trim search (150), the `model` bench (five, up to 6 min each), `loop` (30), `release_edges` (120) |
