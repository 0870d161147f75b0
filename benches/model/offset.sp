* model/offset: the amplifier's input-referred offset and the divider's ratio, one
* mismatch sample a run, for the model's DC error (sescap/model.py)
* The amplifier as in the regulator (sescap_bias feeding its ib and the HPF's, the HPF's
* vout pin at 1.2 V, vhp from the HPF), ref = 1.0 V, fb = ref + Vd, its output held by Vo
* at the pass gate's level at no load ({vg_0ma}) and at 5 mA ({vg_5ma}), levels that the
* model bench takes from the model at this corner. At each level a DC sweep of Vd over
* -/+ 30 mV in 50 uV steps; the offset is the Vd at which the current into the gate,
* i(Vo), crosses zero (found by the model bench in sweep0.raw and sweep5.raw). The pass
* cell with its gate at vdd (device off) and vout held at 1.2 V gives the divider's
* ratio fb/vout (div.raw). The model bench runs this deck once a seed, with the kit's
* mismatch sections in the header.
Vdd vdd 0 {vdd}
* The bias enabled: its en_v at vdd and enb_v at 0, the levels that sescap_en gives it
* while en is high (the input's domain, present from the operating point on).
* Xb's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xb vdd 0 ibe ibh xb_lim xb_rel vdd 0 xb_nb sescap_bias
Vib ibe ibei 0
Xe vdd 0 ref fb out vhp ibei sescap_ea
Xh 0 hvo vhp ibh sescap_hpf
Vhv hvo 0 1.2
Vref ref 0 1.0
Vd fb ref 0
Vo out 0 {vg_0ma}
Vl5 l5 0 {vg_5ma}

Vg2 g2 0 {vdd}
Vo2 vo2 0 1.2
.include $ROOT/benches/pass_code0.inc
Xp vdd 0 g2 vo2 fb2 sescap_pass_code0
.control
set numdgt=10
op
let beta = v(fb2) / v(vo2)
let l5 = v(l5)
set lvl5 = "$&l5"
write div.raw beta
dc vd -30m 30m 50u
let vd = v(fb) - v(ref)
let ig = i(vo)
write sweep0.raw vd ig
alter vo dc = $lvl5
dc vd -30m 30m 50u
let vd = v(fb) - v(ref)
let ig = i(vo)
write sweep5.raw vd ig
.endc
.end
