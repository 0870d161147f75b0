* dc: output voltage at the load {iload}, from a transient that starts at the operating
* point with the input present
* The input sits at {vdd} from the operating point on; vout is the mean of the last 5 us
* of an 8 us run, printed only if vout is quiet within 2 mV peak-to-peak there and the
* input steady (40 samples at the five corners and both loads read within 0.1 mV, the
* printed digits, of the ramped start's in the clean-clone run of 31df8b6, the same
* seeds, quiet within 0.16 mV p-p; signoff sim, 2026-12-25). The decoder's select lines sit at their initial level in the operating
* point and take the reset code's at the run's first event (design notes, 27), so the
* output settles in the first microseconds (as in release_edges, quiet within 0.4 mV
* from 2 us on). The bench ramped the input 0 -> vdd in 10 us and ran 80 us, then
* 30 us; the start on a ramp is startup's. The figure is the settled output only.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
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
* en high: the chip's 1.2 V logic supply is up, so en sits at 1.2 V throughout, with the
* input present from the operating point on.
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
tran 20n 8u 0 50n
let vout = v(vout)
let vin = v(vin)
write tran.raw vout vin
.endc
.end
