* startup: settling after a 10 us input ramp, at the load {iload}; the start-up's peak (review E2)
* The input ramps 0 -> {vdd} in 10 us from 1 us; settle_us runs from the start of the
* ramp until vout stays within 2% of its final value (mean of the last 5 us of 100 us),
* printed only if those last 5 us are quiet within 2 mV and lie within 1.164-1.236 V.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
Vr vr 0 1.0
Rr vr vref 10k
Xdut vin vout vref 0 sescap
.control
tran 10n 100u 0 20n
let vout = v(vout)
write tran.raw vout
.endc
.end
