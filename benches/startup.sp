* startup: settling after a 10 us input ramp, at the load {iload}; the start-up's peak (review E2)
* The input ramps 0 -> {vdd} in 10 us from 1 us; settle_us runs from the start of the
* ramp until vout stays within 2% of its final value (mean of the last 5 us of 60 us),
* printed only if those last 5 us are quiet within 2 mV and lie within 1.164-1.236 V
* (the run was 100 us: in the full run of 2026-12-25 the mean of 55 to 60 us lay within
* 12 uV of that of 95 to 100 us; the row's limit, 50 us, stays inside the run).
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
Visink isink 0 {iload}
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
Vr vr 0 1.0
Rr vr vref 10k
* trim[5:0] at the reset code 0 (below), the untrimmed divider. The decoder (on vout)
* at transistor level (sescap: the flow's netlist on the kit's sg13g2 cells), so that
* its outputs while the rail rises are the cells' own: fb, the selected line sel_n32 and
* its neighbour sel_n31 are written beside vout, to show the decoder's state during the
* start (datasheet, section "Trim").
Xdut vin vout vref 0 en trim5 trim4 trim3 trim2 trim1 trim0 sescap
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
tran 10n 60u 0 20n
let vout = v(vout)
let fb = v(xdut.xcore.fb)
let sel_n32 = v(xdut.sel_n32)
let sel_n31 = v(xdut.sel_n31)
write tran.raw vout fb sel_n32 sel_n31
.endc
.end
