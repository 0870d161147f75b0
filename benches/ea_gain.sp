* ea_gain: the error amplifier's own DC gain d(out)/d(fb), at out = 0.3 V and out = vin - 0.5 V
* sescap_bias feeds the amplifier's ib (through the ammeter Vib) and the HPF's ib; the
* HPF's vout pin is held at 1.2 V, so vhp rests at its DC level and the boost stays in
* its dead zone. ref = 1.0 V; fb = Vfb0 + Vdfb; out is unloaded (the pass gate's
* capacitance does not matter at DC). Method, all DC, in one run:
*  1. Coarse sweep of Vfb0 from 0.95 to 1.05 V in 10 uV steps; the first rising crossing
*     of each target by out, linearly interpolated, and the coarse slope there.
*  2. For each target, a fine sweep of Vdfb (Vfb0 set by alter to that crossing) over
*     +/-3 h in 600 steps, where h = 5 mV / (coarse slope): out then moves about 50 uV a
*     step. On it, by linear interpolation, fb at out = target (the offset figure) and at
*     target -/+ 5 mV; the gain is 10 mV / (fb(+5 mV) - fb(-5 mV)), the derivative at
*     the crossing to second order in the 5 mV half-window. reltol 1e-7 and vntol 1 nV
*     keep the solver's tolerance far below the 50 uV steps of out.
*  3. The bias branch current (Vib) at the crossing must be 0.6 to 1.8 uA (0.5 to 1.5 x
*     the design's 1.2 uA), else the constant-gm bias is dead or wrong and no figure prints.
* Figures: gain_low_db (out = 0.3 V), gain_high_db (out = vin - 0.5 V), fb_offset_low_mv,
* fb_offset_high_mv (fb - ref at those points, mV). A figure that is not found is not
* printed; a line starting "ea_gain: no" says which and why.
Vdd vdd 0 {vdd}
* The bias enabled: its en_v at vdd and enb_v at 0, the levels that sescap_en gives it
* while en is high (the input's domain, present from the operating point on).
* Xb's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xb vdd 0 ib_ea ib_hp xb_lim xb_rel vdd 0 xb_nb sescap_bias
Vib ib_ea ib_ea_in 0
Xea vdd 0 ref fb out vhp ib_ea_in sescap_ea
Xh 0 hvo vhp ib_hp sescap_hpf
Vhv hvo 0 1.2
Vref ref 0 1.0
Vfb0 fb0 0 1.0
Vdfb fb fb0 0
.include $ROOT/benches/ea_gain.inc
.end
