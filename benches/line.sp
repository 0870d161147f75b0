* line: output change at the load {iload} as the input falls slowly from 2.0 to 1.5 V
* The input is held at 2.0 V for 20 us (vout there is the reference level), ramped to
* 1.5 V over 100 us (slow against the loop), then held for 10 us. This bench sets the
* input itself at every corner, as the specification's line row reads; {vdd} is unused.
* The post step prints drop_mv only if vout before the ramp is quiet within 2 mV and lies
* within 1.164-1.236 V, and the last 2 us are quiet (settled).
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Vin vin 0 PWL(0 2.0 20u 2.0 120u 1.5 130u 1.5)
Vr vr 0 1.0
Rr vr vref 10k
* en high: the chip's 1.2 V logic supply is up before the input, so en sits at 1.2 V
* throughout, with the input present from the operating point on.
Ven en 0 1.2
* trim[5:0] tied to vss: the reset code 0, the untrimmed divider. The decoder (on vout)
* runs in Icarus through d_cosim (sescap_dsim): this deck is one transient.
Xdut vin vout vref 0 en 0 0 0 0 0 0 sescap_dsim
* The enable's latch is set on (en_v at the input, enb_v at vss) in the nodeset too, so
* that the operating point starts from the enabled state (design notes, 25).
.nodeset v(vout)=1.2 v(xdut.xcore.en_v)={vdd} v(xdut.xcore.enb_v)=0
.control
tran 50n 130u 0 100n
let vout = v(vout)
let vin = v(vin)
write tran.raw vout vin
.endc
.end
