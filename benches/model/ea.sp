* model/ea: the error amplifier's output current as a function of its input, of the
* boost network's node vhp and of its own output level, for the model (sescap/model.py)
* sescap_bias feeds the amplifier's ib (through the ammeter Vib) and the HPF's ib, as in
* the regulator; the HPF's vout pin is held at 1.2 V and its vhp node is left to the
* HPF alone (vhpf), so its operating point is vhp's rest level. The amplifier's own vhp
* pin is driven by Vhp, its fb by ref + Vd (ref = 1.0 V) and its output by Vo, whose
* current i(Vo) (into its + terminal) is the current that the amplifier pushes into the
* pass gate.
*  1. Operating point: vhp's rest level (vhp_rest) and the bias branch current, written
*     to rest.raw; the model bench takes no table unless the branch carries 0.6 to
*     1.8 uA and vhp rests at 0.2 to 1.2 V (a diode's Vgs).
*  2. At eight output levels, vdd - 0.35 V to vdd - 1.05 V in 0.1 V steps (the pass
*     gate's range from no load to 5 mA and past it, at every corner): DC sweep of vhp
*     over vhp_rest -/+ 0.25 V in 5 mV steps and of Vd over -/+ 0.15 V in 5 mV steps;
*     the current into the gate, i(Vo), written to table<k>.raw with vhp, vd and the
*     output level.
Vdd vdd 0 {vdd}
* The bias enabled: its en_v at vdd and enb_v at 0, the levels that sescap_en gives it
* while en is high (the input's domain, present from the operating point on).
* Xb's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xb vdd 0 ibe ibh xb_lim xb_rel vdd 0 xb_nb sescap_bias
Vib ibe ibei 0
Xe vdd 0 ref fb out vhp ibei sescap_ea
Xh 0 hvo vhpf ibh sescap_hpf
Vhv hvo 0 1.2
Vref ref 0 1.0
Vd fb ref 0
Vhp vhp 0 0.7
Vo out 0 1.0
.control
set numdgt=8
op
let vhp_rest = v(vhpf)
let ib = i(vib)
let vin = v(vdd)
write rest.raw vhp_rest ib vin
set p_l = $curplot
setplot new
set p_ws = $curplot
let vr = {$p_l}.vhp_rest
let vin = {$p_l}.vin
destroy $p_l
let lo = vr - 0.25
let hi = vr + 0.25
let k = 0
while k < 8
  let vsg = 0.35 + 0.1 * k
  let lvl = vin - vsg
  alter vo dc = lvl
  dc vhp $&lo $&hi 5m vd -0.15 0.15 5m
  set p_l = $curplot
  setplot $p_ws
  set kk = "$&k"
  setplot $p_l
  let vhpk = v(vhp)
  let vdk = v(fb) - v(ref)
  let iout = i(vo)
  let vo_lvl = v(out)
  write table{$kk}.raw vhpk vdk iout vo_lvl
  setplot $p_ws
  destroy $p_l
  let k = k + 1
end
.endc
.end
