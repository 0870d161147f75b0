* psr: rejection from the input to the output at the load {iload}
* Operating point first (with .nodeset), written for the post step to assert; then AC 1
* on the input, swept from 10 Hz to 100 MHz at 20 points a decade. The post step prints
* psr_db = -20 log10 |vout / vin| at 10 kHz, and psr_min_db, the least rejection over the
* whole sweep, with psr_min_hz, where it falls (review D1); it refuses a sweep that does
* not cover 10 Hz to 100 MHz.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Vin vin 0 DC {vdd} AC 1
Vr vr 0 1.0
Rr vr vref 10k
* en high: the chip's 1.2 V logic supply is up before the input, so en sits at 1.2 V
* throughout, with the input present from the operating point on.
Ven en 0 1.2
* trim[5:0] tied to vss: the reset code 0, the untrimmed divider. The decoder (on vout)
* at transistor level (sescap_opsup: the flow's netlist on the kit's sg13g2 cells): d_cosim
* serves transients only, and this deck is an operating point and AC.
* The decoder's supply from a 1.2 V source of its own (sescap_opsup): on vout the
* operating point failed at ss_hot (design notes, 32).
Vdtrim vdtrim 0 1.2
Xdut vin vout vref 0 en 0 0 0 0 0 0 vdtrim sescap_opsup
* The enable's latch is set on (en_v at the input, enb_v at vss) in the nodeset too, so
* that the operating point starts from the enabled state (design notes, 25).
.nodeset v(vout)=1.2 v(xdut.xcore.en_v)={vdd} v(xdut.xcore.enb_v)=0
.include $ROOT/benches/sel_code0.inc
.control
op
let vout = v(vout)
let ib = i(v.xdut.xcore.vib)
write op.raw vout ib
ac dec 20 10 100meg
let vout = v(vout)
let vin = v(vin)
write ac.raw vout vin
.endc
.end
