* iq_off: the current drawn from the input with en low, from a transient that ramps the input
* en is held at 0.3 V throughout, the highest low level of the chip's 1.2 V logic, so the
* enable powers up with its input and must come up off (sescap_en's latch). The input
* ramps 0 -> {vdd} in 10 us from 1 us, no load; the run lasts 200 us. The post step
* prints iq_off_na, the mean input current over the last 20 us, and vout_off_mv, the mean
* output there, if vout is quiet within 2 mV and the current is settled: the mean of the
* window's second half within 10 % (or 0.5 nA) of its first half's. A regulator that runs
* with en low gives its whole current as iq_off_na, which fails the rows by itself. At tt
* the current still falls slowly at 200 us (1.0 nA at 200 us, 0.5 nA at 500 us and 0.4 nA
* at 1 ms in a hand run of the first cut with en at 0 V), so the figure bounds the settled
* one from above.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
.param iload=0
Visink isink 0 0
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
* en low: the chip's logic holds en at its highest low level, 0.3 V, from before the input.
Ven en 0 0.3
Vr vr 0 1.0
Rr vr vref 10k
* trim[5:0] tied to vss: the reset code 0, the untrimmed divider. The decoder (on vout)
* runs in Icarus through d_cosim (sescap_dsim): this deck is one transient.
Xdut vin vout vref 0 en 0 0 0 0 0 0 sescap_dsim
.control
tran 100n 200u 0 100n
let vout = v(vout)
let iin = -i(vin)
write tran.raw vout iin
.endc
.end
