* model/pass: the pass device and the Miller network of sescap_pass, one element at a
* time, for the regulator's model (sescap/model.py)
* The model bench (sescap/model_bench.py) defines the subcircuits model_mp (the pass cell's
* PMOS MP), model_cc, model_cz and model_rz (its Miller capacitor, zero capacitor and zero
* resistor) from the element lines of sescap_pass in the netlist under test, so a change
* to the pass cell moves the model. One run:
*  1. Operating point of the whole pass cell with its gate at vdd (device off) and vout
*     held at 1.2 V: fb/vout is the divider's ratio beta, and the current out of Vo2
*     is the divider's current (written to div.raw).
*  2. MP alone, source and bulk at vdd: DC sweep of the gate from vdd - 1.3 V to vdd in
*     2 mV steps, at drain levels 0.9 to 1.45 V in 25 mV steps; the drain current is the
*     current out of Vdd (written to iv.raw).
*  3. MP's capacitances at 1 MHz, drain at 1.2 V, at gate levels vdd - 1.3 V to vdd in
*     25 mV steps. With AC on the gate: cgg = Im(i gate)/w, the whole gate capacitance,
*     and cdg = Im(i drain)/w, the charge that the gate moves at the drain. With AC on
*     the drain: cgd = Im(i gate)/w, the charge that the drain moves at the gate (MOS
*     capacitances are not reciprocal). Written to caps.raw as vgk, cggk, cdgk, cgdk.
*  4. The Miller elements alone, each between an AC source and ground, at 100 kHz: cc and
*     cz from Im(i)/w, rz from 1/Re(i) (written to miller.raw).
Vdd vdd 0 {vdd}
Vg g 0 DC {vdd-0.6} AC 1
Vo vo 0 DC 1.2 AC 0
Xmp vo g vdd model_mp

Vdd2 vdd2 0 {vdd}
Vg2 g2 0 {vdd}
Vo2 vo2 0 1.2
.include $ROOT/benches/pass_code0.inc
Xp vdd2 0 g2 vo2 fb2 sescap_pass_code0

Vcc ncc 0 DC 0 AC 1
Xcc ncc 0 model_cc
Vcz ncz 0 DC 0 AC 1
Xcz ncz 0 model_cz
Vrz nrz 0 DC 0 AC 1
Xrz nrz 0 model_rz
.control
set numdgt=8
op
let beta = v(fb2) / v(vo2)
let idiv = -i(vo2)
let vin = v(vdd)
write div.raw beta idiv vin
set p_l = $curplot
setplot new
set p_ws = $curplot
let vin = {$p_l}.vin
let vlo = vin - 1.3
let vhi = vin

dc vg $&vlo $&vhi 2m vo 0.9 1.45 25m
let vg = v(g)
let vd = v(vo)
let id = -i(vdd)
write iv.raw vg vd id

setplot $p_ws
let n = 1 + floor(1.3 / 0.025 + 0.5)
let vgk = vector(n)
let cggk = vector(n)
let cdgk = vector(n)
let cgdk = vector(n)
let k = 0
while k < n
  let x = vlo + 0.025 * k
  alter vg dc = x
  alter @vg[acmag] = 1
  alter @vo[acmag] = 0
  ac lin 1 1meg 1meg
  let cgg_ = imag(i(vg)) / (2 * pi * 1e6)
  let cdg_ = imag(i(vo)) / (2 * pi * 1e6)
  set p_l = $curplot
  alter @vg[acmag] = 0
  alter @vo[acmag] = 1
  ac lin 1 1meg 1meg
  let cgd_ = imag(i(vg)) / (2 * pi * 1e6)
  set p_l2 = $curplot
  setplot $p_ws
  let vgk[k] = x
  let cggk[k] = abs({$p_l}.cgg_)
  let cdgk[k] = {$p_l}.cdg_
  let cgdk[k] = {$p_l2}.cgd_
  destroy $p_l
  destroy $p_l2
  let k = k + 1
end
write caps.raw vgk cggk cdgk cgdk

ac lin 1 100k 100k
let w = 2 * pi * 1e5
let cc = abs(imag(i(vcc))) / w
let cz = abs(imag(i(vcz))) / w
let rz = 1 / abs(real(i(vrz)))
write miller.raw cc cz rz
.endc
.end
