* dc: output voltage at the load {iload}, from a transient that ramps the input
* The input ramps 0 -> {vdd} in 10 us from 1 us; vout is the mean of the last 5 us
* of an 80 us run, printed only if vout is quiet within 2 mV peak-to-peak there.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
Vr vr 0 1.0
Rr vr vref 10k
* en high: the chip's 1.2 V logic supply is up before the input ramps, so en sits at
* 1.2 V from the start and the regulator starts with its input, as before the enable.
Ven en 0 1.2
* trim[5:0] tied to vss: the reset code 0, the untrimmed divider. The decoder (on vout)
* runs in Icarus through d_cosim (sescap_dsim): this deck is one transient.
Xdut vin vout vref 0 en 0 0 0 0 0 0 sescap_dsim
.control
tran 20n 80u 0 50n
let vout = v(vout)
let vin = v(vin)
write tran.raw vout vin
.endc
.end
