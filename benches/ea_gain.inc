* ea_gain.inc: the measurement of the error amplifier's DC gain, shared by the decks
* ea_gain.sp (amplifier fed by the bias cell, with the HPF) and ea_alone.sp (amplifier
* alone, ideal bias). The including deck defines the nets vdd, ref, fb, fb0, out and
* the sources Vfb0, Vdfb and the ammeter Vib on the amplifier's ib; method and figures
* as in ea_gain.sp's header.
.control
option reltol=1e-7 vntol=1e-9
set numdgt=8
op
let vin_ = v(vdd)
set p_l = $curplot
setplot new
set p_ws = $curplot
let vin = {$p_l}.vin_
destroy $p_l
let hw = 5m

* 1. Coarse sweep.
dc vfb0 0.95 1.05 10u
set p_l = $curplot
setplot $p_ws
let cout = {$p_l}.v(out)
let cfb = {$p_l}.v(fb)
let cib = {$p_l}.vib#branch
destroy $p_l
let n = length(cout)

let j = 0
while j < 2
  if j = 0
    let tgt = 0.3
  else
    let tgt = vin - 0.5
  end
  let found = 0
  let k = 1
  while k < n
    if found = 0
      if cout[k-1] lt tgt
        if cout[k] ge tgt
          let fbx = cfb[k-1] + (tgt - cout[k-1]) * (cfb[k] - cfb[k-1]) / (cout[k] - cout[k-1])
          let ac0 = (cout[k] - cout[k-1]) / (cfb[k] - cfb[k-1])
          let ibx = cib[k]
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "ea_gain: no crossing: out does not cross the target over fb from 0.95 to 1.05 V (target index $&j)"
  end
  if found = 1
    if ibx lt 0.6u
      echo "ea_gain: no figure: the bias branch current is outside 0.6 to 1.8 uA (target index $&j)"
      let found = 0
    end
    if ibx gt 1.8u
      echo "ea_gain: no figure: the bias branch current is outside 0.6 to 1.8 uA (target index $&j)"
      let found = 0
    end
  end
  if found = 1
    * 2. Fine sweep about the coarse crossing.
    let h = hw / ac0
    let lo = -3 * h
    let hi = 3 * h
    let st = h / 100
    alter vfb0 dc = fbx
    dc vdfb $&lo $&hi $&st
    set p_l = $curplot
    setplot $p_ws
    let fout = {$p_l}.v(out)
    let ffb = {$p_l}.v(fb)
    let fref = {$p_l}.v(ref)
    destroy $p_l
    let m = length(fout)
    let fm = 0
    let f0 = 0
    let fp = 0
    let lm = tgt - hw
    let lp = tgt + hw
    let k = 1
    while k < m
      if fm = 0
        if fout[k-1] lt lm
          if fout[k] ge lm
            let fbm = ffb[k-1] + (lm - fout[k-1]) * (ffb[k] - ffb[k-1]) / (fout[k] - fout[k-1])
            let fm = 1
          end
        end
      end
      if f0 = 0
        if fout[k-1] lt tgt
          if fout[k] ge tgt
            let fb0 = ffb[k-1] + (tgt - fout[k-1]) * (ffb[k] - ffb[k-1]) / (fout[k] - fout[k-1])
            let f0 = 1
          end
        end
      end
      if fp = 0
        if fout[k-1] lt lp
          if fout[k] ge lp
            let fbp = ffb[k-1] + (lp - fout[k-1]) * (ffb[k] - ffb[k-1]) / (fout[k] - fout[k-1])
            let fp = 1
          end
        end
      end
      let k = k + 1
    end
    let ok = fm * f0 * fp
    if ok = 0
      echo "ea_gain: no gain: the fine sweep did not span target -/+ 5 mV (target index $&j)"
    else
      if fbp le fbm
        echo "ea_gain: no gain: out is not rising with fb at the target (target index $&j)"
      else
        let gain_db = 20 * log10(2 * hw / (fbp - fbm))
        let off_mv = 1000 * (fb0 - fref[0])
        if j = 0
          let gain_low_db = gain_db
          let fb_offset_low_mv = off_mv
          echo "gain_low_db = $&gain_low_db"
          echo "fb_offset_low_mv = $&fb_offset_low_mv"
        else
          let gain_high_db = gain_db
          let fb_offset_high_mv = off_mv
          echo "gain_high_db = $&gain_high_db"
          echo "fb_offset_high_mv = $&fb_offset_high_mv"
        end
      end
    end
  end
  let j = j + 1
end
.endc
