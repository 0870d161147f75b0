* iq: no-load quiescent current drawn from the input, from a transient
* The input ramps 0 -> {vdd} in 10 us from 1 us; iq is the mean input current over
* the last 5 us of an 80 us run, printed only if vout is regulated (1.2 V +/- 30 mV)
* and quiet within 2 mV peak-to-peak there; idec, the decoder's share, from the top's
* ammeter Vdec on its supply.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
.param iload=0
Visink isink 0 0
Vin vin 0 PWL(0 0 1u 0 11u {vdd})
Vr vr 0 1.0
Rr vr vref 10k
* en high: the chip's 1.2 V logic supply is up before the input ramps, so en sits at
* 1.2 V from the start and the regulator starts with its input, as before the enable.
Ven en 0 1.2
* trim[5:0] tied to vss: the reset code 0, the untrimmed divider. The decoder (on vout)
* at transistor level (sescap: the flow's netlist on the kit's sg13g2 cells), whose
* supply current is part of the input current read here.
Xdut vin vout vref 0 en 0 0 0 0 0 0 sescap
.control
tran 20n 80u 0 50n
let vout = v(vout)
let iin = -i(vin)
let idec = i(v.xdut.vdec)
write tran.raw vout iin idec
.endc
.end
