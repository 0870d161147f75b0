* dc: output voltage at the load {iload}, from a transient that ramps the input
* The input ramps 0 -> {vdd} in 10 us from 1 us; vout is the mean of the last 5 us
* of a 30 us run, printed only if vout is quiet within 2 mV peak-to-peak there (the
* run was 80 us: over the 510 runs of the full run of 2026-12-25 the mean of 35 to
* 40 us lay within 44 uV of that of 75 to 80 us, and in the clean-clone run of de84180,
* with runs of 40 us, the mean of 25 to 30 us within 75 uV of that of 35 to 40 us,
* quiet within 0.09 mV p-p).
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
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
* en high: the chip's 1.2 V logic supply is up before the input ramps, so en sits at
* 1.2 V from the start and the regulator starts with its input, as before the enable.
Xen en 0 vdl logic_inv                ; its input at 0: en at vdl
* trim[5:0] at 0, the reset code: each inverter's input at vdl.
Xt5 trim5 vdl vdl logic_inv
Xt4 trim4 vdl vdl logic_inv
Xt3 trim3 vdl vdl logic_inv
Xt2 trim2 vdl vdl logic_inv
Xt1 trim1 vdl vdl logic_inv
Xt0 trim0 vdl vdl logic_inv
.control
tran 20n 30u 0 50n
let vout = v(vout)
let vin = v(vin)
write tran.raw vout vin
.endc
.end
