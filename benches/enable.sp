* enable: start from en with the input present, at the load {iload}
* The input ramps 0 -> {vdd} in 10 us from 1 us with en low (0.3 V, the highest low level
* of the chip's 1.2 V logic), so the regulator stays off; at 60 us, with the input settled
* and the rail discharged (it rises to 0.13-0.23 V while the input ramps, until the enable's
* latch and pull-up hold the pass gate at the input, and decays through the divider in
* about 6 us), en rises to 0.9 V (the lowest high level) in 1 ns; the run ends at 120 us. The
* post step prints, only if before the edge the input is steady (1 mV p-p) and vout is
* off (below 0.1 V, quiet within 2 mV over 5 us), and the last 5 us are quiet within
* 2 mV and lie within 1.164-1.236 V:
*   settle_us   from en's edge until vout stays within 2 % of its final level (mean of
*               the last 5 us)
*   peak_v      the highest vout from en's edge to the run's end, V
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
* en: low (0.3 V) while the input ramps and settles, then a logic edge to 0.9 V at 60 us.
Ven en 0 PWL(0 0.3 60u 0.3 60.001u 0.9)
Vr vr 0 1.0
Rr vr vref 10k
* trim[5:0] tied to vss: the reset code 0, the untrimmed divider. The decoder (on vout)
* runs in Icarus through d_cosim (sescap_dsim): this deck is one transient.
Xdut vin vout vref 0 en 0 0 0 0 0 0 sescap_dsim
.control
tran 10n 120u 0 20n
let vout = v(vout)
let vin = v(vin)
write tran.raw vout vin
.endc
.end
