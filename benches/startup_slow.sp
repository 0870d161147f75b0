* startup_slow: a 100 us input ramp, at the load {iload} (review E2)
* The input ramps 0 -> {vdd} in 100 us from 1 us; the run ends at 135 us (it was 200 us:
* in the full run of 2026-12-25 the mean of 155 to 160 us lay within 7 uV of that of
* 195 to 200 us, and in the clean-clone run of de84180, with runs of 160 us, the mean of
* 130 to 135 us within 14 uV of that of 155 to 160 us). Read for
* peak_v, the highest output from the ramp's start (the loop leaves dropout as the
* input passes about 1.3 V, and the output must not pass 1.320 V there); settle_us is
* printed as startup's, from the ramp's start, and read by no row. Nothing is printed
* unless the last 5 us are quiet within 2 mV and lie within 1.164-1.236 V.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Vin vin 0 PWL(0 0 1u 0 101u {vdd})
Vr vr 0 1.0
Rr vr vref 10k
* trim[5:0] at the reset code 0 (below), the untrimmed divider. The decoder (on vout)
* at transistor level (sescap: the flow's netlist on the kit's sg13g2 cells), so that
* its outputs while the rail rises are the cells' own.
Xdut vin vout vref 0 en trim5 trim4 trim3 trim2 trim1 trim0 sescap
* en and trim[5:0] from the chip's 1.2 V logic (benches/drivers.inc): each pin from the
* kit's sg13g2_inv_1 on the logic's own supply vdl, 1.2 V from a source of its own. The
* drivers are called after Xdut, so that the regulator's mismatch draws are as before.
.include $ROOT/benches/drivers.inc
Vdl vdl 0 1.2
* en high: the chip's 1.2 V logic supply is up before the input ramps, so en sits at
* 1.2 V from the start.
Xen en 0 vdl logic_inv                ; its input at 0: en at vdl
* trim[5:0] at 0, the reset code: each inverter's input at vdl.
Xt5 trim5 vdl vdl logic_inv
Xt4 trim4 vdl vdl logic_inv
Xt3 trim3 vdl vdl logic_inv
Xt2 trim2 vdl vdl logic_inv
Xt1 trim1 vdl vdl logic_inv
Xt0 trim0 vdl vdl logic_inv
.control
tran 20n 135u 0 50n
let vout = v(vout)
write tran.raw vout
.endc
.end
