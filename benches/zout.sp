* zout: output impedance at the load {iload}, 10 Hz to 100 MHz
* Operating point first (with .nodeset), written for the post step to assert (vout 1.2 V
* +/- 30 mV, bias branch within 50% of design); then AC: Iz pushes 1 A (AC only, DC 0)
* into vout beside the rail's sink, through the 0 V ammeter Vzm, whose current iz the
* post step divides by: |Zout| = |v(vout) / iz|. The post step prints zout_peak_ohm (the
* largest |Zout| at the sweep's points), zout_peak_hz (where) and zout_dc_ohm (at 10 Hz).
* A figure for the datasheet: no row reads it. The deck sets no load of its own (as psr):
* signoff sim signoff/sescap.toml zout --corner tt --at iload=50e-6,5e-3
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Iz 0 zi DC 0 AC 1
Vzm zi vout DC 0
Vin vin 0 {vdd}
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
let iz = i(vzm)
write ac.raw vout iz
.endc
.end
