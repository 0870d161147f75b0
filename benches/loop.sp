* loop: loop gain by Tian's method at the pass-gate probe, at the load {iload}
* Operating point first (with .nodeset), written for the post step to assert
* (vout 1.2 V +/- 30 mV, bias branch within 50% of design); then two AC runs:
* voltage injection (lpv = 1) and current injection (lpi = 1).
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
.param lp_v=1 lp_i=0
Visink isink 0 {iload}
Vin vin 0 {vdd}
Vr vr 0 1.0
Rr vr vref 10k
* en high: the chip's 1.2 V logic supply is up before the input, so en sits at 1.2 V
* throughout, with the input present from the operating point on.
Ven en 0 1.2
* trim[5:0] tied to vss: the reset code 0, the untrimmed divider. The decoder (on vout)
* at transistor level (sescap: the flow's netlist on the kit's sg13g2 cells): d_cosim
* serves transients only, and this deck is an operating point and AC.
Xdut vin vout vref 0 en 0 0 0 0 0 0 sescap lpv={lp_v} lpi={lp_i}
* The enable's latch is set on (en_v at the input, enb_v at vss) in the nodeset too, so
* that the operating point starts from the enabled state (design notes, 25).
.nodeset v(vout)=1.2 v(xdut.xcore.en_v)={vdd} v(xdut.xcore.enb_v)=0
.include $ROOT/benches/sel_code0.inc
.control
op
let vout = v(vout)
let ib = i(v.xdut.xcore.vib)
write op.raw vout ib
ac dec 40 10 1g
let vx = v(xdut.xcore.ea_out)
let vy = v(xdut.xcore.gate)
let ix = i(v.xdut.xcore.vlp)
write tian_v.raw vx vy ix
alterparam lp_v=0
alterparam lp_i=1
reset
op
let vout = v(vout)
let ib = i(v.xdut.xcore.vib)
write op2.raw vout ib
ac dec 40 10 1g
let vx = v(xdut.xcore.ea_out)
let vy = v(xdut.xcore.gate)
let ix = i(v.xdut.xcore.vlp)
write tian_i.raw vx vy ix
.endc
.end
