* load_step: 50 uA -> 5 mA -> 50 uA with 500 ns edges
* The sink sits at 50 uA from the operating point, rises to 5 mA from 10 us to 10.5 us
* and falls back from 25 us to 25.5 us; the run ends at 40 us (it was 20, 40 and 60 us: in
* the full run of 2026-12-25 the output was quiet within 0.9 mV p-p from 6 us on and
* settled within 1 mV at most 5.8 us after either edge, at every corner and sample). Each excursion is taken
* against the level settled in the 2 us before its own edge; the post step prints nothing
* unless vout is quiet within 1 mV there and in the last 2 us, and regulating (1.164-1.236 V).
* ring_mv (review D1): after each edge, the largest swing of vout between successive
* turning points after the first recovery (the swing from the first extreme back);
* turns under 1 mV are ignored and a settled end is no turning point. ring_up_mv is
* read over 10-25 us, ring_down_mv over 25-40 us, ring_mv is the larger.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
.param iload=50u
Visink isink 0 PWL(0 50u 10u 50u 10.5u 5m 25u 5m 25.5u 50u)
Vin vin 0 {vdd}
Vr vr 0 1.0
Rr vr vref 10k
* trim[5:0] at the reset code 0 (below), the untrimmed divider. The decoder (on vout)
* runs in Icarus through d_cosim (sescap_dsim): this deck is one transient.
Xdut vin vout vref 0 en trim5 trim4 trim3 trim2 trim1 trim0 sescap_dsim
* en and trim[5:0] from the chip's 1.2 V logic (benches/drivers.inc): each pin from the
* kit's sg13g2_inv_1 on the logic's own supply vdl, 1.2 V from a source of its own. The
* drivers are called after Xdut, so that the regulator's mismatch draws are as before.
.include $ROOT/benches/drivers.inc
Vdl vdl 0 1.2
* en high: the chip's 1.2 V logic supply is up before the input, so en sits at 1.2 V
* throughout, with the input present from the operating point on.
Xen en 0 vdl logic_inv                ; its input at 0: en at vdl
* trim[5:0] at 0, the reset code: each inverter's input at vdl.
Xt5 trim5 vdl vdl logic_inv
Xt4 trim4 vdl vdl logic_inv
Xt3 trim3 vdl vdl logic_inv
Xt2 trim2 vdl vdl logic_inv
Xt1 trim1 vdl vdl logic_inv
Xt0 trim0 vdl vdl logic_inv
* The enable's outputs are set on (en_v at the input, enb_v at vss) in the nodeset too, so
* that the operating point starts from the enabled state (design notes, 25).
.nodeset v(vout)=1.2 v(xdut.xcore.en_v)={vdd} v(xdut.xcore.enb_v)=0
.control
tran 2n 40u 0 5n
let vout = v(vout)
write tran.raw vout
.endc
.end
