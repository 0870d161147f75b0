* hpf_tau: the high-pass boost network alone, its time constant and its high-frequency coupling
* sescap_hpf with ib fed by an ideal 1.2 uA source (the bias that sescap_bias gives it
* at tt) and its vout pin at 1.2 V DC with AC 1, vhp unloaded. The network is Cf from
* vout to vhp over Rf + 1/gm of the diode to ground, so |v(vhp)/v(vout)| is a first-
* order high-pass of tau = Cf (Rf + 1/gm), designed at ~0.5 us (2 pF x ~230 kOhm).
* Method:
*  1. Operating point, asserted before any figure: no DC flows in Rf, so vhp must sit
*     at ib within 1 mV, and ib at a diode's Vgs, 0.2 to 1.2 V (a dead or open diode,
*     an open Rf or a wrong bias leaves vhp or ib elsewhere).
*  2. AC at 10 MHz: coupling_db = 20 log |v(vhp)/v(vout)|, the plateau that a fast
*     output edge sees (Cf against vhp's own capacitance to ground).
*  3. AC from 1 kHz to 1 GHz, 100 points a decade: the first rising crossing of the
*     10 MHz coupling less 3 dB, interpolated linearly in dB over log f, is f_3dB;
*     tau_hp_ns = 1e9 / (2 pi f_3dB).
* Figures: tau_hp_ns (ns), coupling_db (dB). A figure that is not found is not printed;
* a line starting "hpf_tau: no" says which and why.
Xh 0 vo vhp ib sescap_hpf
Vo vo 0 DC 1.2 AC 1
Iib 0 ib DC 1.2u
.control
op
let vib = v(ib)
let dvr = abs(v(vhp) - v(ib))
if dvr gt 1m
  echo "hpf_tau: no figures: vhp is $&dvr V away from ib (DC in Rf, or Rf open)"
  quit 1
end
if vib lt 0.2
  echo "hpf_tau: no figures: ib at $&vib V, outside a diode's 0.2 to 1.2 V"
  quit 1
end
if vib gt 1.2
  echo "hpf_tau: no figures: ib at $&vib V, outside a diode's 0.2 to 1.2 V"
  quit 1
end
echo "hpf_tau: ib at $&vib V"
setplot new
set p_ws = $curplot

ac lin 1 10meg 10meg
set p_a = $curplot
setplot $p_ws
let coupling_db = mean(db({$p_a}.v(vhp)))
echo "coupling_db = $&coupling_db"

ac dec 100 1k 1g
set p_a = $curplot
setplot $p_ws
let hdb = db({$p_a}.v(vhp))
let lf = log10(real({$p_a}.frequency))
let n = length(lf)
let tgt = coupling_db - 3
let found = 0
let k = 1
while k < n
  if found = 0
    if hdb[k-1] lt tgt
      if hdb[k] ge tgt
        let lf3 = lf[k-1] + (tgt - hdb[k-1]) * (lf[k] - lf[k-1]) / (hdb[k] - hdb[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo "hpf_tau: no corner: |v(vhp)/v(vout)| does not rise through the 10 MHz coupling less 3 dB from 1 kHz to 1 GHz"
  quit 1
end
let f3 = 10 ^ lf3
let tau_hp_ns = 1e9 / (2 * pi * f3)
echo "hpf_tau: f_3dB = $&f3 Hz"
echo "tau_hp_ns = $&tau_hp_ns"
.endc
.end
