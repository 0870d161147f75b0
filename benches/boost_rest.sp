* boost_rest: the boost path's small-signal gain at rest (R4: g_b <= 15 uS, g_b tau_hp <= 2 pF)
* sescap_bias, sescap_ea and sescap_hpf; fb = ref = 1.0 V, so the amplifier's own stage
* is not driven; the amplifier's output held at 1.0 V (a pass-gate level) by Vg; AC 1 on
* the HPF's vout pin at 1.2 V. |i(Vg)| is then the boost path's transconductance from the
* output to the gate, and |i(Vg)| / (2 pi f) at 10 kHz its equivalent capacitance.
* Figures, printed only after an asserted operating point (bias branch 0.6 to 1.8 uA, and
* vhp at a diode's Vgs, 0.2 to 1.2 V: with the HPF's bias dead, vhp falls to ground, the
* sensors starve and the path would read a passing zero):
*   gb_1mhz_us, gb_10mhz_us   |i(Vg)| at 1 and 10 MHz, uS
*   cb_10khz_ff               |i(Vg)| / (2 pi 10 kHz), fF
Vdd vdd 0 {vdd}
Vr r 0 1.0
* The bias enabled: its en_v at vdd and enb_v at 0, the levels that sescap_en gives it
* while en is high (the input's domain, present from the operating point on).
* Xb's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xb vdd 0 ibe ibh xb_lim xb_rel vdd 0 xb_nb sescap_bias
Vib ibe ibei 0
Xe vdd 0 r r out vhp ibei sescap_ea
Xh 0 hv vhp ibh sescap_hpf
Vh hv 0 DC 1.2 AC 1
Vg out 0 1.0
.control
op
let ib0 = i(vib)
if ib0 lt 0.6u
  echo "boost_rest: no figures: bias branch $&ib0 A outside 0.6 to 1.8 uA"
  quit 1
end
if ib0 gt 1.8u
  echo "boost_rest: no figures: bias branch $&ib0 A outside 0.6 to 1.8 uA"
  quit 1
end
let vh0 = v(vhp)
if vh0 lt 0.2
  echo "boost_rest: no figures: vhp at $&vh0 V, outside a diode's 0.2 to 1.2 V"
  quit 1
end
if vh0 gt 1.2
  echo "boost_rest: no figures: vhp at $&vh0 V, outside a diode's 0.2 to 1.2 V"
  quit 1
end
echo "boost_rest: ib $&ib0 A, vhp $&vh0 V"
ac dec 20 1k 100meg
let gb = abs(i(vg))
let f = real(frequency)
let n = length(f)
let g1 = 0
let g10 = 0
let c10k = 0
let k = 1
while k < n
  if f[k-1] le 1e6
    if f[k] ge 1e6
      let g1 = gb[k-1] + (gb[k] - gb[k-1]) * (1e6 - f[k-1]) / (f[k] - f[k-1])
    end
  end
  if f[k-1] le 1e7
    if f[k] ge 1e7
      let g10 = gb[k-1] + (gb[k] - gb[k-1]) * (1e7 - f[k-1]) / (f[k] - f[k-1])
    end
  end
  if f[k-1] le 1e4
    if f[k] ge 1e4
      let c10k = (gb[k-1] + (gb[k] - gb[k-1]) * (1e4 - f[k-1]) / (f[k] - f[k-1])) / (2 * pi * 1e4)
    end
  end
  let k = k + 1
end
let gb_1mhz_us = 1e6 * g1
let gb_10mhz_us = 1e6 * g10
let cb_10khz_ff = 1e15 * c10k
echo "gb_1mhz_us = $&gb_1mhz_us"
echo "gb_10mhz_us = $&gb_10mhz_us"
echo "cb_10khz_ff = $&cb_10khz_ff"
.endc
.end
