# Sescap design notes

Each design failure met while building Sescap: what failed, its cause, its fix.
Figures name the run that showed them (`signoff sim signoff/sescap.toml BENCH --corner C`
unless said otherwise; hand runs used the same models through a small ngspice harness).

## 1. Boost as a high-impedance dead zone: relaxation oscillation on the first step
- **Failed:** the first boost had the sensors' drains x and y as bare high-impedance
  nodes driving the boost devices' gates directly (a 20 um / 0.5 um device each way).
  On the 50 uA to 5 mA step at tt the output swung between 0 and 1.7 V at about
  10 MHz and never settled (hand run of the load step at tt).
- **Cause:** node y integrates the sensor's current, so the boost loop held three
  integrators (y, the pass gate, the rail), and nothing bounded the boost current:
  with y at the rail the boost device sank milliamperes and moved the gate by 0.5 V
  in nanoseconds.
- **Fix:** a current-mode dead zone. The sensor's excess (rise) or shortfall (dip)
  against a threshold current flows into a diode (XMX, XMY) that the boost device
  mirrors K times, so the boost current is bounded by K times the threshold current
  and y and x are low-impedance nodes whenever the boost conducts.

## 2. Boost of 60 uA: limit cycles at no load under mismatch and after a kick
- **Failed:** with K = 30 (60 uA of dip boost, unbounded rise boost), 4 of 50 mismatch
  samples of `dc` at tt and no load oscillated (189 mV peak-to-peak, about 1 MHz),
  and a 1 mA, 100 ns load pulse at no load started a lasting limit cycle at tt,
  ss_hot, ff_hot and ff_cold (hand runs).
- **Cause:** at no load the pass device carries only the divider's 24 uA, in weak
  inversion, so its current doubles for every ~25 mV of gate. A boost of 60 uA into
  the ~12 pF at the gate overshoots the gate before the high-pass node lets go; the
  output then crosses the opposite boost's threshold, and each boost fires the other.
- **Fix:** dip boost K = 20 (40 uA), rise boost K = 10. All 100 mismatch samples of
  `dc` at tt were then quiet, and 1 mA and 3 mA kicks at no load recovered at all five
  corners (hand runs). The sensors were resized twice since (notes 5 and 7); the final
  boost (dip K = 18 on a 2.2 uA threshold, rise K = 20) passed the same kicks at all
  five corners, and 300 mismatch samples of `load_step` each at tt and ss_hot.

## 3. Error-amplifier gain under 46 dB with the gate at 0.3 V
- **Failed:** `ea_gain` gave 42.9 to 44.1 dB with the output at 0.3 V at every corner
  (R7 asks at least 46 dB on the amplifier's own).
- **Cause:** the NMOS pull-down XM8 (then 10 um / 2 um) at VDS = 0.3 V:
  its output conductance was 213 nS against 8.9 nS for the PMOS pull-up (ss_hot).
- **Fix:** XM7 and XM8 at 20 um / 4 um. `ea_gain` then gave 48.0 to 49.0 dB at 0.3 V
  and 53.9 to 55.8 dB at vin - 0.5 V over the five corners.

## 4. No-load phase margin 46.8 deg at ff_hot
- **Failed:** with the gain fix, `loop` at ff_hot and no load gave 46.8 deg, against
  the 45 deg limit, with the extracted core still to come.
- **Cause:** the no-load output pole falls as 1/T (the pass device in weak inversion)
  while the constant-gm crossover does not; ff_hot has the highest crossover (0.55 MHz)
  and the lowest pole.
- **Fix:** Rz = 5 kOhm (rppd) in series with the Miller capacitor, a left-half-plane
  zero at a few MHz: 52.0 deg at ff_hot and no load. 10 kOhm gave 56.9 deg but raised
  the ss_hot undershoot from 132 to 173 mV (the Miller path no longer couples a fast
  dip onto the gate), so 5 kOhm was kept.

## 5. Dip sensor too slow for the boost budget (R2)
- **Failed:** `boost_ramp` (dip at -3.6 mV/ns) never reached 40 uA out of the gate
  at tt, ss_cold, ss_hot and ff_cold, and drew only 0.15 to 0.24 uA 30 ns after the
  ramp's start (the first boost with XPI2 20 um / 2 um and XMB2 4 x 4 um / 2 um).
- **Cause:** node y carried about 60 fF (the wide sensor drains, and the sensor's
  gate-drain capacitance in triode, which couples the dip onto y the wrong way), and
  charged from the difference of two currents of about 1 uA.
- **Fix (partial):** smaller sensors at L = 0.5 um (XPI2 2 um, XMB2 4 um) and
  XMQ2 K = 30: 4.6 uA 30 ns into the ramp at tt, 40 uA only at ff_hot (40 ns), and
  the undershoot row from 114 to 99 mV at tt. Those small sensors failed under
  mismatch (note 7), and the sensors that replaced them are slower again. The budget
  of 40 uA within 30 ns is missed (review table, R2; signoff/pending, boost-budget);
  the undershoot row is met at every corner with its margin.
- **Also failed on the way:** XPI2 at 5 um / 0.5 um drew more than XMB2 at rest, so y
  rested high and the dip boost stood at 8.9 uA (`boost_ramp` rest_ua = -8.9 uA at tt):
  a short PMOS mirror copies far more than its W/L ratio. Sizes were then chosen from
  the measured currents of each candidate at all five corners.

## 6. Rise sensor's dead zone only 1.3 : 1 at ss_cold
- **Failed:** with XMB1 at 2 um / 2 um the rise sensor's current was 0.42 uA against
  0.54 uA of threshold at ss_cold (1.57 : 1 at tt), a dead zone of a few millivolts
  that mismatch could close, leaving the rise boost on at rest.
- **Fix:** XMB1 at 1 um / 2 um (about a third of the threshold), with the rise boost's
  K raised from 10 to 20 to keep the overshoot near 150 mV; later both rise sensors
  at L = 1 um and 4 um (note 7), a ratio of 2.1 to 2.4 at every corner.

## 7. Mismatch closed the dip sensor's dead zone (1 sample in 300)
- **Failed:** with the small sensors of note 5 (XPI2 2 um / 0.5 um, XMB2 4 um / 0.5 um),
  `boost_rest` over 300 mismatch samples at ss_cold (`signoff sim signoff/sescap.toml
  boost_rest --corner ss_cold --samples 300`) gave one sample with the boost path at
  173 uS at 1 MHz and 117 pF at 10 kHz: node y rested at 0.61 V, the boost conducting
  at rest, against R4's 15 uS and 2 pF. The other 299 were under 2.3 uS.
- **Cause:** the threshold ratio XMB2 : XPI2 was about 2 at ss_cold (1 um2 and 2 um2 of
  gate, several per cent of current mismatch each), and at L = 0.5 um the ratio also
  moved with the corner (2.0 to 3.4 for one candidate pair).
- **Fix:** L = 1 um sensors of 8 um2 (XPI2, 8 um / 1 um) and 12 um2 (XMB2, 12 um / 1 um),
  whose ratio stays at 2.1 to 2.3 over the five corners, at twice the threshold current
  (2.2 uA) to charge the larger node; likewise the rise sensors (XPI1 4 um / 1 um,
  XMB1 3 um / 4 um, ratio 2.1 to 2.4). Then all 900 samples of `boost_rest` (300 each at
  ss_cold, tt and ff_hot) were under 0.12 uS at 1 MHz. The cost: the dip boost starts
  later (`boost_ramp`), the undershoot at tt rose from 99 to 105 mV, and the no-load
  current from 37.1 to 37.8 uA.

## 8. The loading edge rang at 20 MHz (review D1)
- **Failed:** `load_step` at tt turned about ten times between 1.10 and 1.20 V during
  the 500 ns loading edge (ring_mv 104.7 mV after the loading edge, 126.3 mV after the
  release by the ring definition of the review, turns under 1 mV ignored); `psr` fell
  to -3.0 dB at 18 MHz.
- **Cause, found in hand runs at tt on scratch copies of the netlists:** two things
  together. (1) The boost's loop held two integrators, gate and rail, while it
  conducted: at K = 18 the dip boost's transconductance near its threshold was about
  1.2 mS, so the boost loop crossed over near Gb / (2 pi Cc) = 24 MHz, on top of the
  gate-rail pair; the sensors switch it fully on and off within a few tens of
  millivolts, so it acted as a relay with a delay and ran a limit cycle while the load
  ramped. (2) Rz = 5 kOhm in series with Cc removed the Miller capacitor's damping of
  that pair above about 4 MHz: the series Rz with the gate's capacitance is a pole near
  9 MHz under the Miller loop's crossover (about 36 MHz at 5 mA), the Q of about 1 that
  the review measured in |Zout|. Turning the boost off (the review's diagnostic) left no
  ring; halving it left 25.7 mV; a shorter high-pass time constant (Cf 0.5 to 1 pF, Rf
  2 to 30 kOhm, so that the boost would sense the slope) lost the level that carries the
  pass gate through the 500 ns ramp: undershoot 116 to 177 mV at tt.
- **Fix:** dip boost K = 18 to 5 (XMQ2 10 um), rise boost K = 20 to 4 (XMQ1 8 um), and
  Cz = 8 pF across Rz (Rz 5 to 3.7 kOhm), which shorts Rz above about 5 MHz and keeps
  its zero's lead at the no-load crossover. On the extracted core (`signoff sim
  signoff/sescap.toml load_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`) ring_mv is
  0 to 15.2 mV (ff_hot), and 13.7 to 19.3 mV over 10 mismatch samples at ff_hot;
  undershoot 91.9 to 142.1 mV, overshoot 140.4 to 197.7 mV. The cost: undershoot at tt
  from 105.5 to 115.2 mV (stretch 120 mV), overshoot from 121.8 to 197.7 mV worst
  (limit 250 mV); the plan's boost budget is further missed (signoff/pending).
- **Also failed on the way:** the ring definition is sensitive to small notches. With
  the rise boost at K = 10 to 14, its onset cut a notch of 3 to 14 mV into the rising
  edge after the release, so the main peak's whole recovery (130 to 180 mV) counted as
  ring; at K = 5 or 6 the notch was 1.3 to 1.7 mV at ff_cold, just over the 1 mV that
  the definition ignores, and the same 110 mV counted there. With XMB1 at 4 um (dead zone
  narrower) the swing after the release's recovery came and went (0 or 21 to 26 mV at
  ff_hot) with 1 pF changes of Cz. The final sizes keep XMB1 at 3 um and K = 4, for
  which that swing is small whenever it counts (at most 15.2 mV over the five corners).

## 9. XMQ2 in 6 um fingers shorted out to vss in the drawn amplifier
- **Failed:** with the dip boost drawn as 2 fingers of 6 um (12 um, ng = 2) or one of
  12 um, `signoff extract signoff/core.toml sescap_ea` reported the ports vss and out
  shorted, with slivers of unintended devices (l = 0.17 um) in Magic's extraction.
  The layout script's own checks printed no error.
- **Cause:** not found; the script's geometry checks do not cover the gate pads of the
  short (L = 0.5 um) devices against neighbouring diffusion.
- **Fix:** the boost devices are drawn in 4 um and 5 um fingers (XMQ1 2 x 4 um, XMQ2
  2 x 5 um), which extract and match cleanly (LVS: 18 devices and 7 ports).

## 10. PSR floor under 0 dB between 3 and 8 MHz (review D1, row psr_floor)
- **Failed:** the least rejection from 10 Hz to 100 MHz at 5 mA stays under 0 dB at
  every corner: -0.59 dB (ss_cold, ss_hot, at 5.6 MHz) to -0.79 dB (ff_hot, 7.1 MHz) on
  the extracted core, from -3.0 dB at 18 MHz in the first cut.
- **Cause:** past the loop's crossover (0.5 to 0.6 MHz at 5 mA) the input reaches the
  output at about 0 dB: the Miller loop holds the pass device's source-gate voltage, so
  the output follows the input until the rail capacitance takes over near
  gm_p Cc / ((Cc + Cg) 2 pi C_L), about 40 MHz. Where the loop gain T is still 0.2 to
  0.3 its phase is -100 to -115 deg, so |1 / (1 + T)| exceeds 1 by 0.6 to 0.8 dB.
- **Attempt 1:** Cz across Rz (2 to 16 pF, Rz 2.5 to 10 kOhm): -0.58 to -1.38 dB at tt,
  the floor moving from 18 MHz to 4.5 to 12 MHz (hand runs of `psr` at tt).
- **Attempt 2:** no Rz at all: -0.54 dB at 3.5 MHz at tt, and the no-load phase margin
  at ff_hot falls to 48.4 deg (from 53).
- **Attempt 3:** less phase lag in the amplifier and a lower crossover: the NMOS mirror
  XM7/XM8 at 10/2 um and the loads XM3/XM5 at 5/1 and 7.5/1 um gave -0.44 and -0.41 dB,
  but the gain with the gate at 0.3 V needs XM8 at L = 4 um (note 3); Cc = 16 pF gave
  -0.26 dB with psr at 10 kHz down to 29.4 dB, under the binding 30 dB.
- **Status:** the row stays in signoff/pending with its best figures; the design keeps
  attempt 1's Cz (8 pF, Rz 3.7 kOhm), which also damps the ring (note 8).

## 11. The bias's start-up device held node s high at ff_cold (review D6)
- **Failed:** at ff_cold with the bias running node s sat at 1.27 V, and XS3 leaked
  4.4 nA into the multiplier (a hand run with 0 V ammeters on XS1 and XS3).
- **Cause:** XS1 (0.5/40 um, at VGS = -2 V) drew 0.42 uA, about what XS2 (2/1 um,
  mirroring n1 at 0.4 of XM1) could sink, so XS1 won. The earlier comment's "tens of
  nA" was not true: XS1 drew 240 nA at tt.
- **Fix:** XS1 0.3/100 um (27 to 118 nA over the corners) and XS2 4/1 um: s at 2 to
  8 mV and XS3 at most 10 fA at every corner; `startup` settles in 9.5 to 12.8 us.

## 12. Drawing the core: the kit's traps met
- Every via refused: the kit's `sg13g2::via1/2/3_draw` read the box in internal units
  while the rcfile runs Magic in microns. The amplifier's script switches to internal
  units around each call.
- M2.d: the L = 0.5 um devices' lone Metal2 gate pads (0.28 x 0.29 um) and the rppd
  generator's unused Metal2 pads (0.133 um2) are under the 0.144 um2 minimum. The short
  devices get only their bottom gate contact, lengthened by 0.3 um of Metal2; the HPF
  draws Metal2 over every resistor join.
- NW.e1: the n-well must enclose a thick-oxide n-tap by 0.62 um; the tap stripes are
  inset 0.7 um.
- TGO.b: the HPF's left dummy's thick oxide was 0.23 um from the ring's diffusion (0.27
  needed); the diode row moved right.
- LVS missed the HPF's dummies' and diode's drains: with one gate contact the generator
  moves the transistor off its cell's origin; every HPF device has both contacts.
- The kit's cap_cmim generator limits w and l to 30 um unless wmax and lmax are given.

## 13. The model's boost case oscillated with the amplifier's lag on its output
- **Failed:** the model's first cut lagged the amplifier's output current by tau_ea
  (i_ea late, not its inputs). On the pytest case with a boost of known current and
  delay (`tests/cases/model_boost.toml`) the rail turned into a relay oscillation
  around the threshold, and the undershoot differed from the hand-worked charge
  balance; on the transistor comparison it read 4.4 to 8.9 % over the corners.
- **Cause:** a lag on i_ea also delays the output conductance's answer to the gate
  (the -g_out (vg - vg_rest) term), which in the amplifier is instant: the gate node
  lost its damping for tau_ea, and the gate and rail rang through the lagged loop.
- **Fix:** the lag sits on the amplifier's inputs (the error vd and the boost node
  vhp, each through tau_ea, fitted on `boost_ramp`'s transient), and the table answers
  the gate voltage at once. The case's hand working became the lagged dip reaching
  the threshold (`y(t)` in the case file); the model meets it within 1 %, and the
  comparison with the transistors reads 4.0 % at tt (`signoff sim signoff/sescap.toml
  model --corner tt`, 2026-12-24).

## 14. The model found no operating point at ss_cold
- **Failed:** in the CI run of 2026-12-24 (`.ci/run` on a fresh clone) the `model`
  bench stopped at ss_cold before its load step: "no operating point at 0.005 A: The
  iteration is not making good progress", so the row `model_undershoot` had no value
  at that corner (tt, ss_hot, ff_cold and ff_hot gave 3.4 to 6.2 %).
- **Cause:** the rest point was one joint search (scipy's `fsolve`) on the rail's
  current balance and the amplifier's balance together. The amplifier's gain makes the
  pair ill-conditioned, and the measured tables are piecewise linear, so the search's
  finite-difference Jacobian stalled on a kink.
- **Fix:** one equation in vout with two bracketed root searches: for each vout the
  rail's balance gives the gate (the pass current falls monotonically with the gate),
  and vout is bracketed by the amplifier's table of vd. `signoff sim
  signoff/sescap.toml model --corner ss_cold` then gave 0.50 % (2026-12-24). A pytest
  case checks the new solve against the closed form of a high-gain linear loop
  (`tests/cases/model_equilibrium.toml`); it does not reproduce the stall, which came
  from the measured tables.

## 15. `boost_rest` would pass with the boost network's bias dead
- **Failed:** in the final review of the benches, a copy of one ss_cold mismatch
  sample of `boost_rest` with the HPF's bias input cut (its ib pin left open, the
  bias cell's copy loaded by 1 kOhm) ran to the end and printed gb_1mhz_us = 0.057
  and cb_10khz_ff = 9.0, both passing (limits 15 uS and 2000 fF); vhp sat at 0 V.
- **Cause:** the deck asserted only the bias branch of the amplifier; a dead boost
  network reads as a quiet boost path, which is what the rows bound from above.
- **Fix:** the deck also asserts vhp at a diode's Vgs (0.2 to 1.2 V) before any
  figure, as `hpf_tau` does; the cut copy now prints "no figures: vhp at 0 V", and the
  rows' 90 samples read as before (0.031 to 0.038 uS, 0.15 to 0.27 fF). The `model`
  bench asserts the same two before it takes the amplifier's tables.

## 16. Every release took the rail over 1.320 V (review E1): the release path
- **Failed:** in the CI runs of the drawn core the output rose for the whole 500 ns
  release of the specification's step and peaked at its end at 1.34 V (ff_cold) to
  1.398 V (ss_hot); released to no load at all (`load_step_zero`, hand runs of CI's
  decks) 1.357 to 1.419 V, followed by a dip of up to 58 mV below the final level. The
  rail feeds sg13_lv circuits and must stay at or under 1.320 V.
- **Cause:** the pass device lags the falling load by only tens of microamperes on
  average (hand run at tt: the input current follows the load ramp within the plot's
  resolution), but the rail is 100 pF: 16.8 pC of excess charge is 168 mV. Most of it
  comes at the end of the edge, where the pass device falls into weak inversion and
  the gate's last 0.1 V comes late; the rise boost (K = 4 since note 8) adds little.
- **Attempts** (hand runs of CI's `load_step` deck at ss_hot and ff_hot with the
  extracted core, a subcircuit added to the top; then `signoff sim signoff/sescap.toml
  load_step load_step_zero --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`):
  1. A sink fed from the amplifier's rise sensor (its node x, the excess over its
     threshold) through two mirrors into an NMOS from vout to vss. Gain 500 gave
     1.337 V at ss_hot, gain 2000 1.301 V, but the sink came on in a step once x had
     slewed the 0.6 V from the input to its diode, notched the rising output and the
     main peak then counted as ring: ring_down 32 to 63 mV (limit 25). It also needed
     a port on the drawn amplifier.
  2. A capacitive sensor, 2 pF from vout into an NMOS diode copied 200 times: the idle
     diode carries no current, so its node simply follows vout through the capacitor
     (13 nA through it at the edge) and nothing is sunk; a bias large enough to make
     that node a current input costs about 0.5 uA times the gain.
  3. An own sensor on vhp (a copy of the network's diode) against a threshold current,
     the excess copied into an NMOS sink with an RC at its gate: met the step in hand
     runs (1.289 to 1.309 V) but, with the RC drawn in rppd, the sink also fired on
     the recovery from the loading edge's dip and rang 81 mV at ff_hot; and the
     sensor's real rest current was 0.35 uA against a 0.375 uA threshold (a dead zone
     of 1.07, not the 1.25 sized), so a 0.85 um sensor conducted at rest at ff_cold
     (71 uA of input current).
- **Fix:** `sescap_rel`. The sensor MS (2 um / 5 um) against 1.3 times its rest
  current (M8 in the bias); the excess copied 400 times into the tail of a pair on fb
  and ref that passes it to the sink only while fb is above ref and dumps it to vdd
  otherwise; MPD and MSK copy it 80 times from vout to vss, with R1 (150 kOhm) at
  MSK's gate. 0.29 uA standing at tt (the sensor), 38.60 uA of input current at no
  load with the limit (row iq at most 40). `signoff sim` at the five corners,
  2026-12-24: `rail_peak` 1.298 to 1.306 V, `ring` 8.1 to 22.1 mV, `zero_peak` 1.300
  to 1.308 V, `zero_undershoot` 118.9 to 192.3 mV; 10 mismatch samples at ss_hot and
  ff_hot 1.289 to 1.313 V. With the sensor at 1 um / 2.5 um one ff_hot sample's dead
  zone widened and its release peaked at 1.352 V; 2 um / 5 um halves the sensor's
  mismatch.
- **Why it does not ring:** the path only ever sinks, its trigger is the derivative
  of vout above a dead zone, and the pair removes it as vout returns under 1.2 V, so
  it cannot push charge back into the rail or fight the loop's recovery; R1 spreads
  its onset over about 0.15 us so that it eases the rise instead of notching it. What
  remains is the loop's own settling after the peak: ring 8.1 to 22.1 mV.
- **Costs, measured:** the sensor's gate on vhp and the limit's replica raise the
  specification step's undershoot by 0.5 to 0.8 mV (142.9 mV at ss_hot against 142.1
  before; 0.37 mV of it is MS's gate, a hand run with that gate moved off vhp). A
  start from en or after a short's removal now peaks at 1.25 to 1.26 V instead of
  1.20 to 1.21 V: near the end of the start the pair, in strong inversion at a few
  hundred microamperes, still passes part of the sink while fb is 0.1 to 0.2 V under
  ref, the amplifier opens the pass device against it, and the output overshoots when
  the sink lets go (hand run of `enable` at tt: 1.248 V, 1.204 V with the release
  path removed). Every such peak is under 1.320 V; steering at the sensor's
  microamperes, before the gain, would remove it and is not built.

## 17. The release to no load still rings (row zero_ring)
- **Failed:** `load_step_zero`: ring_mv 68.4 (tt), 90.2 (ss_hot) and 26.8 mV (ff_hot)
  against 25 (9.3 and 12.8 mV at ss_cold and ff_cold); before the release path 41 to
  76 mV at the five corners.
- **Cause:** after the peak the pass device still carries more than the divider's
  24 uA for about a microsecond while the amplifier lifts the gate the last 0.1 V in
  weak inversion; the output sits on a plateau 60 mV high and any turn of over 1 mV on
  the way (the sink letting go, the dip sensor) makes the plateau's slow descent count
  as ring.
- **Attempts** (`signoff sim ... load_step load_step_zero` at the five corners, or
  hand runs where named): (a) the NMOS sink with its gate RC (note 16, attempt 3):
  68 to 85 mV; (b) a hold capacitor of 2 to 4 pF at the tail mirror's diode, so that
  the sink decays over about a microsecond (hand runs at tt, ss_hot, ff_hot): 5 to
  42 mV, but the specification step then peaked at 1.337 to 1.342 V at ss_hot;
  (c) the tail copied 60 instead of 40 times: 10 to 34 mV, but the specification step
  rang 33.6 mV at ss_hot. Best within every other row: the design of note 16.
- **Fix:** none in this note; the row stood in signoff/pending with its figures. What it
  needed was a sink that follows vout's level for the microsecond of the plateau
  without a standing current: the release path's level term of note 39, with which the
  row is met (12.7 to 18.4 mV at the five corners).

## 18. The enable bench read the rail while it was still discharging
- **Failed:** with `en` first rising at 40 us, the `enable` bench at ss_hot and no load
  refused: vout before the edge was not quiet (2.28 mV peak-to-peak over 35 to 40 us).
- **Cause:** with `en` low the rail rises to 0.13 to 0.23 V during the 10 us input ramp
  (hand runs, five corners): the pass gate lags the input until the level shifter's
  latch settles and PU lifts it; the rail then decays through the divider in about
  6.5 us.
- **Fix:** `en` rises at 60 us. A PU five times wider (10 um / 0.5 um) only lowered the
  rise to 0.16 to 0.19 V (ss_hot, ff_hot) and was not kept.

## 19. The enable's planted fault was first not caught
- **Failed:** the first patch left out P1's wire to vdd; enb_v then sagged only through
  NS's leakage, the regulator started at 28 us (ff_hot), 110 us (ss_hot), about 920 us
  (tt, hand run of 2 ms) and not within 200 us at the cold corners; at tt the current
  was still rising, so the post step refused, and `iq_off` also refused any vout above
  0.1 V. The sign-off reported that no item of spec:iq_off went from pass to fail: a
  run with no value is no catch.
- **Fix:** `iq_off` reports the mean current of a regulator that is not off, however
  vout moves (it fails the row by itself); the fault wires P1 to vss: 17 to 23 uA at
  every corner before the limit and release path were merged, 30 to 47 uA in the
  sign-off's fault run of the whole regulator (CI of 0580957).

## 20. The limit's onset bench read the no-load dip as the onset
- **Failed:** a 0.1 mA/us load ramp from 0 mA dipped the output about 20 mV within 1 us,
  so every corner read an onset of about 0.03 mA.
- **Cause:** at 0 mA the pass device carries only the divider's 24 uA and the loop is
  slow.
- **Fix:** the ramp starts at 0.01 mA/us up to 0.5 mA (a 5 mV dip), then 0.1 mA/us, and
  the onset is the last fall through 98 % of the 0 mA level. The bench's turn check
  (at most 2 turns over 1 mV) then refused tt, where the ramp's two corners and a 1 mV
  rise at 8 mA turn the output three times: at most 6 turns now (a limit cycle turns
  dozens of times).

## 21. The limit loop rang in a short
- **Failed:** a 1 uA step into the gate during a short overshot 37 to 49 % (hand runs,
  all corners) with the limit's diode MD at 0.5 um / 0.5 um and its copy MO at
  32 um / 0.5 um.
- **Cause:** the diode node's pole (MD at about 56 nA against MO's gate) sat near the
  limit loop's crossover.
- **Fix:** MD at 0.3 um / 0.4 um (the kit's least) and MO at 19.2 um / 0.4 um, the same
  ratio of 64 with under half the gate area: 5 to 23 %. A ratio of 96 would shorten the
  start of a short but overshot 31 to 62 % and was rejected.

## 22. The model bench failed on new leaves, and a planted case went stale
- **Failed:** the `model` bench stopped with "unknown subckt sescap_ilim" once the top
  held the limit; the block decks that instantiate `sescap_bias` stopped with "Too few
  parameters" once the bias had the ports ib_lim, ib_rel, en_v and enb_v; the planted
  case `first_peak_only` no longer applied after `load_step` gained peak_v.
- **Cause:** the model bench lists its cells itself, the block decks call the bias
  directly, and a planted patch is a diff against one version of the code.
- **Fix:** every leaf in the model bench's cell list; the block decks leave ib_lim and
  ib_rel open (an open PMOS copy carries no current) and tie en_v high; the patch
  regenerated and checked (its pytest case fails on a patched copy).

## 23. The model's own loop reads 1.2 to 4.1 deg more margin than the loop bench
- **Failed (a limit of the model, not of the circuit):** review E3 asked for the
  model's own small-signal loop; it reads 1.2 to 4.1 deg more phase margin than the
  loop bench at every corner and load, with the crossover within 1 % (`signoff sim
  -j 2 signoff/sescap.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`,
  2026-12-24, before the limit, enable and release path were merged).
- **Cause:** the model gives the amplifier one pole, tau_ea, fitted on the boost path
  (`boost_ramp`); the signal path from fb through the input pair and mirrors lags
  about twice as much (23 ns against 11.1 ns at tt, a hand run of the amplifier with
  its bias and network, output held at the 5 mA gate level, AC on fb; with 25 ns in
  place of tau_ea the model came within 0.2 deg of the bench at tt).
- **Fix:** none made, within the review's tolerance; it would be a signal-path pole
  fitted from an AC run of the amplifier in the model's `ea` block deck.

## 24. Open: en held at 0.2 to 0.3 V on a slow input ramp powers up on at the hot corners
- **Seen** (hand runs of the enable, 1 ms input ramp, en at 0.3 V): the output rises to
  0.67 V (ff_hot) and 0.70 V (ss_hot) before the latch's reset (NR, from the inverse
  of en made on vout) turns the regulator off; it then stays off (51.8 nA at ff_hot).
  en at 0.3 V stays off at tt, ss_cold and ff_cold (0.02 to 0.17 V), en at 0.1 V and
  0 V stays off at ff_hot (0.08 and 0.07 V), and a 100 ns ramp stays off.
- **Cause:** NS (gate en) leaks 1.9 nA per um of width at 0.3 V of gate at ff_hot,
  enough to hold enb_v near 1 mV from the start of the ramp while P2 lifts en_v. A reset
  made from vout acts only once vout passes en plus a threshold (about 0.7 V); a reset
  in the input's domain loses to NS's leakage while the input is low; a capacitor does
  not help on a slow ramp. P1 at 2 um / 1.5 um with P2 at 0.3 um / 16 um changed
  nothing (0.67 and 0.70 V).
- **Fix:** not made: it breaks no row (`iq_off` ramps in 10 us and 0.7 V is under the
  rail's 1.320 V). It needs a power-on reset that holds the latch off until the input
  is above about 0.8 V, which draws static current from a reference; listed in
  signoff/pending.

## 25. The model bench lost its ss_hot loop once the enable was in
- **Failed:** in the clean-clone CI run of 2026-12-24 with the limit, the enable and the
  release path, the `model` bench stopped at ss_hot: its run of `benches/loop.sp` at
  no load printed "singular matrix" while ngspice fell back on gmin stepping for the
  operating point, and the bench refuses any such line, so `model_undershoot` had no
  value there (the sign-off's own `loop` run reached the same point and passed its
  check).
- **Cause:** the enable's latch is a bistable pair; from a nodeset that names only vout
  the first Newton run did not find the enabled state, and the extracted network's
  inner nodes made the matrix singular on the way.
- **Fix:** every deck that nodesets vout also sets en_v at the input and enb_v at vss.
  `signoff sim signoff/sescap.toml model --corner ss_hot` then ran clean (3.98 %,
  2026-12-24).

## 26. The limit already loads the pass gate at 5 mA on the slow hot corner
- **Seen:** the model bench's comparison of DC loop gains at ss_hot and 5 mA reads 79.3 dB
  for the model against 73.3 dB for the `loop` bench (full run, 2026-12-24); the bench at
  the same point with the limit's instance removed reads 79.5 dB (hand run).
- **Cause:** the limit is the difference (removing it restores the gain). Its onset at
  ss_hot (1.5 V in) is 7.5 mA, so at 5 mA its pair is only partly unbalanced and, by its
  circuit, some of its tail can reach the copy MO and feed the gate a current that
  rises with the load, a conductance beside the amplifier's output; the pair's currents
  were not probed to confirm it.
- **Fix:** none needed for the rows: line 2.9 mV (limit 12) and the output row are met at
  ss_hot; the phase margin at 5 mA is unchanged (90.25 deg with and without). A sharper
  knee (a larger pair or a small offset in its favour) would give the 6 dB back; not
  done.

## 27. The decoder through d_cosim gave no select line in an operating point
- **Failed:** a scratch deck with the decoder's gate netlist under ngspice's d_cosim
  (Icarus, ivlng) and the code 17 on its inputs printed every select line at 0 V after
  `op`; a `tran` first and then an `op` printed the lines right in the transient and
  "mismatched XSPICE/co-simulator input counts: 6/0" with "This VVP simulation has
  already run and can not be reused" in the operating point (ngspice 45, 2026-12-24).
- **Cause:** the bridge starts Icarus once a process and runs its events in time only:
  an operating point holds the lines at their initial value, and a second analysis finds
  the simulation already finished.
- **Fix:** d_cosim (`sescap_dsim`) only in decks that are one transient; every operating
  point and AC deck (loop, psr, zout, the model's noise) and the decks that read the
  decoder's own current or its outputs while the rail rises (iq, startup, startup_slow)
  run the decoder at transistor level (`sescap`). The datasheet's section "Trim" lists
  which bench runs which.

## 28. The decoder at transistor level sends every operating point to gmin stepping
- **Failed:** with the routed decoder's 99 cells in the deck, `benches/loop.sp` took 47 s
  at tt against 4.4 s with its select lines tied to the reset code's levels, and
  `psr` 58 s; each operating point fell back on dynamic gmin stepping or source stepping
  (signoff sim at tt, 2026-12-24). A deck of the decoder alone needs gmin stepping too.
- **Cause:** the cells' inner nodes (the NAND stacks' middle nodes, lines whose inputs
  hold them off) have no DC path but a transistor's leakage, and Newton's first run from
  zero does not settle them; `itl1=1000`, `rshunt` and `gminsteps` did not help.
- **Fix:** a starting guess of the select lines at the reset code (`benches/sel_code0.inc`,
  a nodeset only) halved the loop's run to 24 s; the rest of the cost is taken, since the
  transistor netlist is what those benches must simulate. The transient benches use
  d_cosim, 8.4 s for `dc` at tt against 22.6 s at transistor level.

## 29. A trim code written as numbers on the top's call line left the inputs floating
- **Failed:** a scratch deck that set code +31 by writing `0 1.2 1.2 1.2 1.2 1.2` for
  trim5..trim0 on the `Xdut` line read 1.5601 V at transistor level and the untrimmed
  1.2015 V through d_cosim.
- **Cause:** on a subcircuit call every field is a node: `1.2` is a node of that name,
  left floating, not a voltage.
- **Fix:** every bench drives a non-zero trim bit from a voltage source of its own; the
  reset code's `0` fields are ground. With the sources, code +31 read 1.2416 V and code
  -32 1.1628 V at tt, the same to 0.1 mV at transistor level and through d_cosim.

## 30. The routed decoder had a buffer on nearly every port
- **Seen:** the first routed decoder held 169 cells, 92 of them `sg13g2_buf_1`, one on
  each of most of its 70 ports (flow log, 2026-12-24).
- **Cause:** the flow buffers every port by default; here each select line drives one
  small PMOS gate beside the block and each trim bit comes from the chip's logic.
- **Fix:** `DONT_BUFFER_PORTS = 1` in `flow/config.mk`: 99 cells (22 buffers the repair
  keeps for fanout), 884 um2 of cells against 1392, the same testbench result (0 wrong
  lines at the RTL and at the gate netlist) and a slack of 18.6 ns (slow) and 19.4 ns
  (fast) against the 20 ns bound; half the transistors in every transistor-level bench.

## 31. The model bench's check of the divider's noise refused the tap switch's noise
- **Failed:** `signoff sim signoff/sescap.toml model --corner tt` (2026-12-24) stopped at
  its check of the kit's rppd noise: the divider's density at fb at 100 kHz read 1.38
  times 4kT (R_top || R_bottom), outside the check's 0.8 to 1.25.
- **Cause:** fb now sees the divider through the selected tap switch, an sg13_lv_pmos on
  with about 1.4 kOhm (the trim scan), whose channel noise adds to the rppd units' own;
  the check had only the resistors in mind. Before it, on the same bench, the bench
  also stopped at a "singular matrix" warning that ngspice printed on a source-stepping
  step that then completed (design notes, 28).
- **Fix:** the check keeps its lower bound, 0.8 (the rppd noise is there: the kit's
  trap), and bounds the density at 1.6 times the divider's own, the switch included; a
  singular-matrix warning counts only when no completed stepping follows it (pytest
  cases in `tests/test_model.py`). The noise the switch adds is in the model's output
  noise, since the model reads the divider's density at fb.

## 32. With the decoder on vout the loop's operating point failed at ss_hot
- **Failed:** in the clean-clone CI run of 480d39c (2026-12-24) the `pm` row had no value
  at ss_hot and 50 uA: gmin stepping, source stepping and the transient operating point
  each failed, the last with every node at NaN; the `model` bench stopped at ss_hot on
  singular-matrix warnings of the same kind; each such run took up to 30 minutes. The
  planted Miller fault, aimed at `pm`, then had nothing to catch ("fails without the
  fault too"), and its fifteen loop runs took 25 minutes in series.
- **Cause:** the decoder's 99 cells on the rail they trim: with the same deck and the
  select lines tied at the reset code the point converged at once (1 s), and with the
  decoder on a 1.2 V source of its own it converged by source stepping (24 s), at the
  same vout to 1 nV (hand runs of CI's ss_hot deck, 2026-12-24). Newton's steps move
  vout far from 1.2 V, and the LV cells on it return NaN where the HV devices do not.
- **Fix:** the operating-point and AC decks (loop, psr, zout, the model's noise_reg) run
  `sescap_opsup`, the top with the decoder's supply on a pin held at 1.2 V; the
  transient decks keep it on vout (`sescap`, `sescap_dsim`), so the start-up and the
  no-load current still see it there. The model bench's check keeps a singular-matrix
  warning only when no stepping completes after it before the analysis ends. The
  Miller fault is aimed at the `ring` row (five load-step runs; 71 to 143 mV with the
  fault against 25 mV, every corner).

## 33. At trim code +31 the release took the rail over 1.320 V
- **Seen:** hand runs of `load_step` and `load_step_zero` with the trim at +31 (the decks
  with trim4..trim0 from a 1.2 V source, signoff sim, 2026-12-25): the output settles at
  1.239 to 1.242 V (ideal 1.0 V reference) and the release peaks at 1.339 (tt) to
  1.347 V (ss_hot), over the rail's 1.320 V; at code 0 the same rows read at most
  1.3075 V. The benches' own post refuses those runs (vout before the edge outside
  1.164 to 1.236 V), so the peaks were read from their raw files.
- **Cause:** the release path fires on the rail's slope and acts at a level fixed by its
  own pair, not at a level that follows the trimmed target; the peak rides about 100 mV
  over the settled output, which code +31 lifts by 40 mV. This is the design review's G3.
- **Fix:** not built in the trim's issue. The issue on the release path added the level
  term sensed at fb against ref, which follows the trim, and the bench `release_edges` at
  codes -32 and +31 (design notes, 39): every release of 0.5 to 5 us at code +31 peaks
  at or under 1.319 V.

## 34. A MOS pull-up can't hold the enable's first stage off from 0.6 V of input
- **Seen:** the plan asks the static enable's first stage (pull-down N1 with its gate at
  en, a pull-up from the input) to win by ten times each way at every input from 0.6 V
  to the corner's full input. Hand runs of hv devices alone (2026-12-25), pull-up current
  at 10 % of its drop and pull-down at 10 %, en at 0.3 and 0.9 V: the product of the two
  ratios, which sizing can only share out, is 10 to 26 at ff_hot for hv PMOS pull-ups
  (gate at vss, 0.45 to 4 um long) against N1 0.45 to 2 um long, and 15 to 74 at ss_hot
  with 2.0 V; 100 is needed. The PMOS loses 140 (ff_hot) to 15000 (ss_cold) times of its
  current between 2.0 and 0.6 V of input, N1's leakage at en = 0.3 V stays.
- **Cause:** the design review's G1: a MOS pull-up's current falls with the input much
  faster than the pull-down's leakage.
- **Fix:** a resistive pull-up, whose current falls only in proportion to the input:
  R1, 16 rhigh units in series, 35 MOhm at tt (23 to 51 MOhm), with N1 0.5 um / 1 um.
  Over 0.6 to 2.0 V N1's leakage pulls x at most 2.6 % below the input with en at 0.3 V
  (ff_hot, 0.6 V), and N1 holds x under 0.20 % of it with en at 0.9 V (every corner);
  R1 costs 51 nA at tt while on, 87 nA at ff_hot with 2.0 V.

## 35. The pull-up string over the substrate switched the regulator on with en low
- **Seen:** the first cut of the static enable, R1's body at vss: in the `enable` bench
  (en at 0.3 V while the input ramps in 10 us) the output rose to 1.2 V during the ramp
  and stayed there until 18 us (tt) to 26 us (ss_cold) after it, then fell (signoff sim,
  2026-12-25). The stage alone: x lagged the input by 1.5 to 1.9 V at the end of a 10 us
  ramp, and on a 1 ms ramp en_v still rose to 0.1 to 0.4 V.
- **Cause:** the 10.8 mm string's distributed capacitance to the substrate, charged
  through 35 MOhm: a time constant of about 17 us, so x stays low, and reads "on", while
  the input rises. A 30 um x 30 um MIM from the input to x still left 0.5 V of lag.
- **Fix:** R1's body at vdd: the string is to be drawn over an n-well tied to the input
  (the kit's Magic extraction takes an rhigh's body from the well under it; sescap_en is
  not drawn yet), so
  its capacitance follows the input; x then lags by at most 31 mV on a 10 us ramp. The
  planted case of the string's body on vss was run once, outside CI: `en_ramp`'s 10 us
  ramps peaked at 1.23 to 1.28 V at every corner (signoff sim of a patched copy,
  2026-12-25).

## 36. Below 0.5 V of input the enable's inverters let en_v rise with the input
- **Seen:** with R1 fixed, en_v rose to 0.25 to 0.35 V (half the input) while the input
  passed its first 0.5 V on a 10 us ramp, and to 0.13 to 0.27 V on a 1 ms ramp, though
  an operating point at each input put it at 0 (stage alone, tt and ss_cold).
- **Cause:** below about 0.5 V every device is in weak inversion: N2 sinks tens of pA
  while the gates of PU and P3, their wells at vdd, couple en_v up with the input.
- **Fix:** N2 16 times P2 (2 um / 0.5 um against 0.5 um / 2 um), P3 16 times N3, and NC,
  a 4 um x 4 um gate capacitor on en_v to vss: en_v stays under 0.09 V on 10 us to 1 ms
  ramps at tt, ss_cold and ff_hot.

## 37. The pass gate's pull-up lagged the input on a 100 us ramp
- **Seen:** `en_ramp` with en low, 100 us ramps: the rail rose to 0.128 V at ff_hot and
  0.112 V at ss_hot (limit 0.100 V), with PU 2 um / 0.5 um; the pass gate was 0.2 V
  below the input while the input passed 0.5 V (hand run of the ff_hot deck).
- **Cause:** below about 0.6 V of input PU works in weak inversion, and the pass gate
  carries Cc and the gate of a 3200 um device to the rail, which the divider holds near
  0: PU's current can't keep up, and the pass device's Vsg reaches its threshold.
- **Fix:** PU 20 um / 0.5 um in four fingers (ten times): 0.067 V at ff_hot on 100 us
  ramps, 0.113 V on 10 us ramps (was 0.216 V), at most 0.005 V on 10 ms ramps (signoff
  sim, every corner, 2026-12-25). PU's drain adds about 20 fF to a gate of several pF.

## 38. Trim bits stepped together left select lines stuck in d_cosim
- **Seen:** with the trim's bits driven through the kit's sg13g2_inv_1 (design review F4),
  `trim_scan` read a range of 7.5 mV at tt (2 ns edges) and 6.1 mV at ff_cold (10 ps
  edges) against 38.7 mV: after some code changes select lines of earlier codes stayed
  low for the rest of the scan (signoff sim, 2026-12-25).
- **Cause:** a real driver's rising and falling delays differ by about 10 ps, so the bits
  of a code change do not switch at one instant; the decoder in Icarus through d_cosim,
  behind its 1 ns output bridges (spice/sescap_trim_dsim.spice), loses the brief wrong
  code in between and leaves its line low. The ideal sources had switched every bit at
  once.
- **Fix:** `trim_scan` switches bit k 5 ns after bit k-1 (bit 0 first): each hold reads
  as before (range 38.07 to 39.51 mV over the corners in the full run of e2a0dfc); the 7
  changes of four or more bits dip the output by up to 1.7 mV for under 0.9 us before
  the hold's reading. The bridges are not mended: a deck that steps several bits at
  once through d_cosim must space them (`signoff/pending`, dsim-multibit-steps).

## 39. The release fired on the rail's slope only (review F2, G3): the level term
- **Failed:** `release_edges` (the new bench: 5 mA to 50 uA and to 0 with edges of 0.5, 1, 2
  and 5 us, trim codes 0, -32 and +31; signoff sim at the five corners, 2026-12-25) with the
  release path of note 16 peaked at 1.3808 V (ss_hot, code +31, 2 us to 0) and 1.3405 V at
  code 0 (ss_hot, 2 us); every code +31 case at ss_hot and ff_hot was over 1.320 V. The
  specification's step rang 30 to 35 mV in 9 of the 20 fixed-seed mismatch samples
  (review F2).
- **Cause:** on a slow release the output rises 45 to 70 mV while the amplifier slews the
  gate, then shoots up at the edge's end as the pass device falls into weak inversion; the
  slope sensor fires only then, late, and once its sink has pulled the output down it
  lets go while the pass device still carries the excess, so the output rises again. At
  code +31 the settled output is 1.239 to 1.242 V and the same rise of about 100 mV
  passes 1.320 V.
- **Attempts** (hand runs of `release_edges` and `load_step` decks, signoff sim run folders
  with the level term added to the netlist copy, ss_hot code +31 unless named; then
  `signoff sim` of the final netlists):
  1. Behavioural level sinks first, to size the need: a sink of g (fb - ref - 36 mV) behind
     a 50 ns lag held the 0.5 us release at 1.3241 V with 30 mS and 1.3080 V with 100 mS,
     and the output then stood about 45 mV high for 3 us while the gate slewed; a
     behavioural pull-up into the gate instead (1 mS) reached 1.3123 V but threw the gate
     past its final level and the output 45 mV under it.
  2. A pair on fb and ref (tail 0.24 uA) whose mirror (MLPA twice, three times MLPB) sets
     the trip, its excess copied into the slope path's tail mirror w (gain 3200): 1.3184 to
     1.3542 V on the 2 us release, but the loop through the slow w node and R1 chattered
     at about 3 MHz, 30 to 50 mV.
  3. The excess into a sink of its own (MNZ and MLS, 300 um): 1.3255 to 1.3436 V on the
     0.5 us release; with a small copy into w as well (MXW) 1.3237 V.
  4. Tail 0.48 uA, mirror ratio 2 and a capacitor CF from vout to the mirror's diode, so
     that a fast rise trips the stage before the level: 1.3192 V at worst over the 120
     cases, rings up to 42 mV after 5 us releases. Ring against peak: a capacitor on z
     (0.15 pF) 50 mV; MXW 2 um 35 mV but 1.3203 V; R1 at 300 kOhm 30 mV but 1.3300 V;
     CF 2.4 pF without MXW 24 mV on the six hardest cases but 1.3229 V; CF 1.2 pF with
     MXW 2 um, the design below. The trip with mirror ratios 2.2 and 2.5 (the plan's 40 to
     50 mV at the hot corners) gave 1.3259 and 1.3342 V.
- **Fix:** the level term in `sescap_rel`: MLA and MLB on fb and ref (4 um / 2 um), tail
  MLT 0.48 uA from the bias's line nb, mirror MLPA twice MLPB (trip at n Ut ln 2), the
  excess caught by MX2 and copied 10 times into MNZ and 600 times into the sink MLS
  (600 um / 0.5 um), twice into w (MXW), CF 1.2 pF from vout to yb. The clean-clone CI
  run of e0245e8 (2026-12-25): `release_peak` 1.2096 to 1.3184 V over the 120 cases
  (1.3808 V before); `load_step` ring 12.0 to 18.2 mV and peak 1.268 to 1.278 V;
  `load_step_zero` ring 12.7 to 18.4 mV (68 to 90 mV before: `zero_ring` is met); the 20
  mismatch samples ring 15.6 to 22.6 mV; no-load current 39.20 uA at tt (38.68 before);
  `rel_trip` (the block alone): trip 27.4 (ss_cold) to 42.1 mV (ff_hot) above the settled
  output, 35.0 mV at tt, the level term's supply 0.458 uA at tt.
- **Left open:** the ring after 5 us releases to no load, 25.3 to 32.3 mV at nine of the 120 cases
  (`release_ring`), and the trip band: a weak-inversion offset n Ut ln 2 is proportional
  to absolute temperature and spans 27 to 42 mV over -40 to 85 C, wider than the plan's
  10 mV band; the ratio was set for the peak row at the hot corners, where the release is
  worst. Both rows stand in `signoff/pending`.

## 40. The trim search's no-load reading had not settled at ss_hot with the level term
- **Failed:** in the first full run with the level term (`signoff run signoff/sescap.toml`
  on the working tree, 2026-12-25), 14 of the 30 trim searches at ss_hot gave no figure:
  the reading at 0 mA, 20 us after the 2.5 mA load fell away in 1 us, still had 30.0 to
  35.2 uV to settle (its last three 1 us means), over the search's 30 uV.
- **Cause:** that release trips the level term at ss_hot, whose copy into the slope
  path's tail mirror (MXW) leaves the mirror's diode w charged; w then discharges in weak
  inversion over some 10 us, and the slope path's sink with it, so the output creeps by
  a few tens of microvolts. Without MXW the release peaks rose over 1.320 V (design
  notes, 39).
- **Fix:** the search's no-load window is 26 us (`sescap/trim_search.py`, `t_w0`): the
  worst of the 14 samples read 20.5 uV of residual with it (its command rerun in a copy
  of the run folder), and the 30 samples at ss_hot all gave figures (`signoff sim ...
  trim_search --corner ss_hot --samples 30`, trimmed output at most 1.35 mV from 1.200 V).

## 41. No operating point of the loop bench at ss, 2.0 V, -40 C with the level term
- **Failed:** in `make crossings` on e0245e8's tree (2026-12-25), the three `loop` runs at
  no load at x_ss_cold_2v0 found no operating point: dynamic and true gmin stepping,
  source stepping and the transient fallback each failed ("trouble with node vout"), and
  the runs were stopped after 22 minutes. The five sign-off corners converged.
- **Cause:** at rest the level sink's gate z is held only by the leakage of MP2 (off) and
  MNZ (a diode at no current), femtoamperes at -40 C, while MLS, 600 um wide, hangs on it
  from vout; Newton's steps move z by tenths of a volt and the sink's current with it.
  With MLS removed, or with a keeper MKZ from z to vss, the deck converged (hand runs of
  the stopped deck).
- **Attempts:** a keeper costs the release its margin, since MP2 must first exceed it: a
  0.5 um / 20 um NMOS from nb (about 6 nA) took `release_peak` to 1.3208 V at ss_hot and
  `release_ring` to 35.1 mV (`signoff sim` at the five corners); 0.5 um / 100 um gave
  1.3197 V and 0.5 um / 50 um 1.3203 V in the worst case; an rhigh of 2.2 or 8.8 MOhm
  1.3264 and 1.3290 V (its capacitance slows z). Nodesets of y, z, fb and the gate did not
  help the deck.
- **Fix:** the circuit is left as in note 39; the loop deck sets `.option rshunt=1e12`
  (1 TOhm from every node to ground, 1 pA per volt) for its Newton runs, and converged at
  x_ss_cold_2v0 with it (hand run of the stopped deck, then `signoff sim` of the loop
  bench at x_ss_cold_2v0 and tt). On a chip z rests where MP2's leakage meets MNZ's, a
  few tenths of a volt at most, and MLS then carries about 600 times that leakage.

## 42. CI took 30 min 56 s on the final tree's first run
- **Failed:** `.ci/run` on a clean clone of 31df8b6 (2026-12-25) took 30 min 56 s, over
  the 30 minutes, where e0245e8's, with the same benches but for the loop deck's rshunt,
  had taken 28 min 21 s: every bench ran about a tenth slower (`dc`'s 510 runs 39.9 CPU
  minutes against 35.5, from the run folders' times), so the margin of the earlier run
  was within the machine's own spread.
- **Fix:** `dc`, the largest item, starts from the operating point with the input present
  and runs 8 us instead of ramping the input over 30 us: about 2.6 s a run instead of
  4.2 (single runs at tt), its 40 checked samples within the printed digits of the
  ramped start's (benches/dc.sp); the start on a ramp remains `startup`'s. CI's time of
  the tree with it is in the README.
