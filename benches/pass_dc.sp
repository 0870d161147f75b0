* pass_dc: the pass device alone (sescap_pass) at 5 mA into a 1.2 V output
* The source is at {vdd}; Vo holds vout at 1.2 V, so the pass device carries the 5 mA
* that Vo sinks plus the divider's own current. The pass current is the current from
* Vdd (only the pass device touches vdd; the divider hangs on vout, the Miller cmim
* carries no DC). Method, all in one run:
*  1. DC sweep of the gate from 0 to vin in 1 mV steps; the first crossing of the current
*     into Vo through 5 mA, by linear interpolation; then Newton steps on .op (slope from
*     a central difference) until that current is 5 mA within 1 nA.
*  2. gm = -dIp/dVg from +/-1 mV on the gate at vout = 1.2 V; gds = -dIp/dVout from
*     +/-1 mV on vout at the same gate; both central differences of the pass current,
*     with reltol tightened to 1e-7 so the 1 mV steps stand well clear of the solver's
*     tolerance (a 1 mV step moves the pass current by about 40 to 50 uA for gm, 0.3 to
*     1.5 uA for gds, over the five corners).
*  3. Saturation edge: at the same gate, vout swept upward from 1.2 V to vin in 0.5 mV
*     steps (VSD falling); vsd_sat is the VSD at the first point where the pass current
*     is 10% below its value at VSD = vin - 1.2, interpolated; vsd_margin_mv =
*     1000 ((vin - 1.2) - vsd_sat).
* Figures: vg_5ma, vsg_5ma (V), gm_ms, gds_ms (mS), intrinsic_gain (gm/gds),
* vsd_margin_mv, idiv_ua (divider current at 1.2 V). A figure that is not found is not
* printed; a line starting "pass_dc: no" says which and why.
Vdd vdd 0 {vdd}
Vg gate 0 0.6
Vo vout 0 1.2
.include $ROOT/benches/pass_code0.inc
Xp vdd 0 gate vout fb sescap_pass_code0
.control
option reltol=1e-7
set numdgt=8
op
let vin_ = v(vdd)
set p_l = $curplot
setplot new
set p_ws = $curplot
let vin = {$p_l}.vin_
destroy $p_l

* 1. Coarse location: gate swept 0 -> vin; the load current falls as the gate rises.
dc vg 0 $&vin 0.001
set p_l = $curplot
setplot $p_ws
let il = {$p_l}.vo#branch
let vgs = {$p_l}.v(gate)
destroy $p_l
let n = length(il)
let found = 0
let vg0 = 0
let k = 1
while k < n
  if found = 0
    if il[k-1] ge 5m
      if il[k] lt 5m
        let vg0 = vgs[k-1] + (5m - il[k-1]) * (vgs[k] - vgs[k-1]) / (il[k] - il[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo "pass_dc: no 5 mA point: the load current does not cross 5 mA over the gate sweep"
end

* Newton steps on .op: the load current to 5 mA within 1 nA.
let vgn = vg0
let err = 1
let it = 0
while it < 8
  if found = 1
    if err gt 1n
      alter vg dc = vgn
      op
      let t_ = i(vo)
      set p_l = $curplot
      setplot $p_ws
      let ia = {$p_l}.t_
      destroy $p_l
      alter vg dc = vgn + 1m
      op
      let t_ = i(vo)
      set p_l = $curplot
      setplot $p_ws
      let ib = {$p_l}.t_
      destroy $p_l
      let err = abs(ia - 5m)
      let vgn = vgn + (5m - ia) * 1m / (ib - ia)
    end
  end
  let it = it + 1
end
if found = 1
  if err gt 1n
    echo "pass_dc: no 5 mA point: the Newton steps on the gate did not converge"
    let found = 0
  end
end

if found = 1
  * The point itself, at the gate of the last Newton step.
  alter vg dc = vgn
  op
  let t_il = i(vo)
  let t_ip = -i(vdd)
  let t_vg = v(gate)
  set p_l = $curplot
  setplot $p_ws
  let il5 = {$p_l}.t_il
  let ip5 = {$p_l}.t_ip
  let vg5 = {$p_l}.t_vg
  destroy $p_l
  * 2. gm: gate +/- 1 mV at vout = 1.2 V.
  alter vg dc = vg5 + 1m
  op
  let t_ = -i(vdd)
  set p_l = $curplot
  setplot $p_ws
  let ipgp = {$p_l}.t_
  destroy $p_l
  alter vg dc = vg5 - 1m
  op
  let t_ = -i(vdd)
  set p_l = $curplot
  setplot $p_ws
  let ipgm = {$p_l}.t_
  destroy $p_l
  alter vg dc = vg5
  * gds: vout +/- 1 mV at the same gate.
  alter vo dc = 1.2 + 1m
  op
  let t_ = -i(vdd)
  set p_l = $curplot
  setplot $p_ws
  let ipop = {$p_l}.t_
  destroy $p_l
  alter vo dc = 1.2 - 1m
  op
  let t_ = -i(vdd)
  set p_l = $curplot
  setplot $p_ws
  let ipom = {$p_l}.t_
  destroy $p_l
  alter vo dc = 1.2
  let gm = (ipgm - ipgp) / 2m
  let gds = (ipom - ipop) / 2m
  * 3. Saturation edge: vout swept upward at the same gate, VSD falling.
  dc vo 1.2 $&vin 0.0005
  set p_l = $curplot
  setplot $p_ws
  let ipv = -{$p_l}.vdd#branch
  let vov = {$p_l}.v(vout)
  destroy $p_l
  let i0 = ipv[0]
  let lvl = 0.9 * i0
  let n = length(ipv)
  let fsat = 0
  let vsat = 0
  let k = 1
  while k < n
    if fsat = 0
      if ipv[k-1] ge lvl
        if ipv[k] lt lvl
          let vsat = vov[k-1] + (lvl - ipv[k-1]) * (vov[k] - vov[k-1]) / (ipv[k] - ipv[k-1])
          let fsat = 1
        end
      end
    end
    let k = k + 1
  end
  let vg_5ma = vg5
  let vsg_5ma = vin - vg5
  let gm_ms = gm * 1000
  let gds_ms = gds * 1000
  let idiv_ua = (ip5 - il5) * 1e6
  echo "vg_5ma = $&vg_5ma"
  echo "vsg_5ma = $&vsg_5ma"
  echo "gm_ms = $&gm_ms"
  if gds gt 0
    let intrinsic_gain = gm / gds
    echo "gds_ms = $&gds_ms"
    echo "intrinsic_gain = $&intrinsic_gain"
  else
    echo "pass_dc: no gds: the output conductance came out zero or negative"
  end
  echo "idiv_ua = $&idiv_ua"
  if fsat = 1
    let vsd_sat = vin - vsat
    let vsd_margin_mv = 1000 * ((vin - 1.2) - vsd_sat)
    echo "vsd_margin_mv = $&vsd_margin_mv"
  else
    echo "pass_dc: no saturation edge: the pass current never fell 10% below its value at 1.2 V"
  end
end
.endc
.end
