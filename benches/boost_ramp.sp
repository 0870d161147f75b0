* boost_ramp: the boost's large-signal speed, current out of and into a held pass gate
* Two copies of the same block circuit, one for each direction, in one transient. Each:
* sescap_bias feeding the amplifier's ib (through an ammeter) and the HPF's ib; fb = ref
* = 1.0 V, so the amplifier's own stage is balanced; the amplifier's output out held at
* 1.0 V (a pass-gate level) by a voltage source, whose current is the figure; the HPF's
* vout pin at 1.2 V, then from t = 1 us a ramp of -3.6 mV/ns (copy d, the dip) or
* +3.6 mV/ns (copy r, the rise) for 100 ns (360 mV), then held.
* Signs: i(Vg) is the current that the amplifier pushes into the gate node (into the
* source's + terminal); the dip figures read -i(Vgd), current drawn out of the gate.
* Method: transient to 2 us with steps of at most 0.2 ns. On the simulator's own time
* points, by linear interpolation between them:
*   rest_ua       mean of i(Vgd) over 0.5 to 1.0 us (before the ramp), signed, positive
*                 = into the gate: the dead zone's standing current
*   dip_t40_ns    time from the ramp's start (1 us) to the first point where 40 uA is
*                 drawn out of the gate; not printed if that never happens
*   dip_i30_ua    current out of the gate 30 ns after the ramp's start
*   dip_peak_ua   largest current out of the gate from the ramp's start to 2 us
*   rise_t40_ns, rise_i30_ua, rise_peak_ua: the same, for current pushed into the gate
* The bias branch current of each copy, at 1 us, must be 0.6 to 1.8 uA (0.5 to 1.5 x
* the design's 1.2 uA), else that copy's figures are not printed. A figure that is not
* found is not printed; a line starting "boost_ramp: no" says which and why.
* The dip copy's i(Vgd) and vhp are written to boost_ramp.raw (the model bench fits the
* boost's delay to them).
.param t0=1u tr=100n dv=0.36
Vdd vdd 0 {vdd}
Vr r 0 1.0

* copy d: the dip
* The bias enabled: its en_v at vdd and enb_v at 0, the levels that sescap_en gives it
* while en is high (the input's domain, present from the operating point on).
* Xbd's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xbd vdd 0 ibead ibhpd xbd_lim xbd_rel vdd 0 xbd_nb sescap_bias
Vibd ibead ibeadi 0
Xead vdd 0 r r outd vhpd ibeadi sescap_ea
Xhd 0 hvd vhpd ibhpd sescap_hpf
Vhd hvd 0 PWL(0 1.2 {t0} 1.2 {t0+tr} {1.2-dv})
Vgd outd 0 1.0

* copy r: the rise
* Xbr's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xbr vdd 0 ibear ibhpr xbr_lim xbr_rel vdd 0 xbr_nb sescap_bias
Vibr ibear ibeari 0
Xear vdd 0 r r outr vhpr ibeari sescap_ea
Xhr 0 hvr vhpr ibhpr sescap_hpf
Vhr hvr 0 PWL(0 1.2 {t0} 1.2 {t0+tr} {1.2+dv})
Vgr outr 0 1.0

.control
set numdgt=8
tran 0.2n 2u 0 0.2n
let ig_dip = i(vgd)
let vhp_dip = v(vhpd)
write boost_ramp.raw ig_dip vhp_dip
set p_l = $curplot
setplot new
set p_ws = $curplot
let t = {$p_l}.time
let idip = -{$p_l}.vgd#branch
let irise = {$p_l}.vgr#branch
let ibd = {$p_l}.vibd#branch
let ibr = {$p_l}.vibr#branch
destroy $p_l
let n = length(t)
let t0 = 1u
let t30 = t0 + 30n

* Rest: mean of the into-gate current over 0.5 to 1.0 us (trapezoids on the time points),
* and the bias branch current of each copy at the last point before the ramp.
let srest = 0
let trest = 0
let ibd0 = 0
let ibr0 = 0
let k = 1
while k < n
  if t[k] le t0
    let ibd0 = ibd[k]
    let ibr0 = ibr[k]
    if t[k-1] ge 0.5u
      let dt = t[k] - t[k-1]
      let srest = srest - 0.5 * (idip[k] + idip[k-1]) * dt
      let trest = trest + dt
    end
  end
  let k = k + 1
end
let okd = 1
let okr = 1
if ibd0 lt 0.6u
  let okd = 0
end
if ibd0 gt 1.8u
  let okd = 0
end
if ibr0 lt 0.6u
  let okr = 0
end
if ibr0 gt 1.8u
  let okr = 0
end
if okd = 0
  echo "boost_ramp: no dip or rest figures: the dip copy's bias branch current is outside 0.6 to 1.8 uA"
end
if okr = 0
  echo "boost_ramp: no rise figures: the rise copy's bias branch current is outside 0.6 to 1.8 uA"
end
if okd = 1
  if trest gt 0.4u
    let rest_ua = 1e6 * srest / trest
    echo "rest_ua = $&rest_ua"
  else
    echo "boost_ramp: no rest figure: too few time points before the ramp"
  end
end

* The two directions: c = 0 the dip (current out of the gate), c = 1 the rise (into it).
let c = 0
while c < 2
  if c = 0
    let y = idip
    let okc = okd
  else
    let y = irise
    let okc = okr
  end
  let f40 = 0
  let t40 = 0
  let f30 = 0
  let i30 = 0
  let peak = 0
  let fpk = 0
  let k = 1
  while k < n
    if t[k] ge t0
      if fpk = 0
        let peak = y[k]
        let fpk = 1
      end
      if y[k] gt peak
        let peak = y[k]
      end
      if f40 = 0
        if y[k] ge 40u
          if y[k-1] lt 40u
            let t40 = t[k-1] + (40u - y[k-1]) * (t[k] - t[k-1]) / (y[k] - y[k-1])
          else
            let t40 = t[k]
          end
          let f40 = 1
        end
      end
      if f30 = 0
        if t[k] ge t30
          let i30 = y[k-1] + (t30 - t[k-1]) * (y[k] - y[k-1]) / (t[k] - t[k-1])
          let f30 = 1
        end
      end
    end
    let k = k + 1
  end
  if okc = 1
    let t40_ns = 1e9 * (t40 - t0)
    let i30_ua = 1e6 * i30
    let peak_ua = 1e6 * peak
    if c = 0
      if f40 = 1
        let dip_t40_ns = t40_ns
        echo "dip_t40_ns = $&dip_t40_ns"
      else
        echo "boost_ramp: no dip_t40_ns: 40 uA was never drawn out of the gate"
      end
      if f30 = 1
        let dip_i30_ua = i30_ua
        echo "dip_i30_ua = $&dip_i30_ua"
      else
        echo "boost_ramp: no dip_i30_ua: the run ended before 30 ns after the ramp's start"
      end
      if fpk = 1
        let dip_peak_ua = peak_ua
        echo "dip_peak_ua = $&dip_peak_ua"
      end
    else
      if f40 = 1
        let rise_t40_ns = t40_ns
        echo "rise_t40_ns = $&rise_t40_ns"
      else
        echo "boost_ramp: no rise_t40_ns: 40 uA was never pushed into the gate"
      end
      if f30 = 1
        let rise_i30_ua = i30_ua
        echo "rise_i30_ua = $&rise_i30_ua"
      else
        echo "boost_ramp: no rise_i30_ua: the run ended before 30 ns after the ramp's start"
      end
      if fpk = 1
        let rise_peak_ua = peak_ua
        echo "rise_peak_ua = $&rise_peak_ua"
      end
    end
  end
  let c = c + 1
end
.endc
.end
