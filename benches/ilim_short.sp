* ilim_short: a 1 Ohm short from vout to vss, held 20 us, then removed
* The sink sits at {iload} throughout (0 or 5 mA: the load that the rail keeps through the
* short and its removal; the rail's sink falls to zero with vout, as a transistor sink
* does). An ideal switch (1 mOhm on, 1 TOhm off, 10 ns edges) in series with 1 Ohm closes
* at 20 us and opens at 40 us; the run ends at 100 us. The post step reads the input
* current over the last 2 us of the short (ilim_short_ma), which must be quiet (vout within
* 1 mV p-p, as load_step's windows, and the input current within 0.1 mA p-p: no limit
* cycle), and, after the removal, the time until vout stays within 2 % of its settled level
* (ilim_recover_us) and its highest value (ilim_recover_peak_v). No figure unless vout is
* regulating (1.164 to 1.236 V) and quiet within 1 mV in the 2 us before the short and in
* the last 5 us of the run.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
.param iload=0
Visink isink 0 {iload}
Vin vin 0 {vdd}
Vr vr 0 1.0
Rr vr vref 10k
* en high: the chip's 1.2 V logic supply is up before the input, so en sits at 1.2 V
* throughout, with the input present from the operating point on.
Ven en 0 1.2
* trim[5:0] tied to vss: the reset code 0, the untrimmed divider. The decoder (on vout)
* runs in Icarus through d_cosim (sescap_dsim): this deck is one transient.
Xdut vin vout vref 0 en 0 0 0 0 0 0 sescap_dsim
Vsh ctl 0 PWL(0 0 20u 0 20.01u 1 40u 1 40.01u 0)
Rsh vout nsh 1
Ssh nsh 0 ctl 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12
* The enable's latch is set on (en_v at the input, enb_v at vss) in the nodeset too, so
* that the operating point starts from the enabled state (design notes, 25).
.nodeset v(vout)=1.2 v(xdut.xcore.en_v)={vdd} v(xdut.xcore.enb_v)=0
.control
tran 5n 100u 0 10n
let vout = v(vout)
let iin = -i(vin)
write tran.raw vout iin
.endc
.end
