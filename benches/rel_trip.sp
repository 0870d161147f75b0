* rel_trip: the release path's level term alone, fb swept against ref (design review G3)
* sescap_bias, sescap_hpf and sescap_rel at the corner's input; vout held at 1.2 V by Vo,
* ref at 1.0 V, fb swept from 0.95 to 1.12 V in steps of 0.25 mV (a DC sweep: vhp rests at
* its diode's level, so the slope path is idle and only the level term acts). Two ammeters:
* Vmo, the current that the release path sinks from vout, and Vmr, its supply current from
* the input (the level term's tail; the slope sensor's threshold current comes through
* the bias's M8 and is not in it). The post step (sescap.measure rel_trip) prints
*   trip_fb_mv   fb - ref at which the sink reaches 10 uA, mV
*   trip_mv      the same at the output for the reset code (fb = 5/6 of vout), mV
*   drive_ua     the sink 25 mV of fb past the trip, uA
*   sink_rest_na the sink at fb = ref, nA
*   rest_ua      the supply current from the input at fb = ref, uA
* and nothing unless the bias runs (the tail's supply current 0.2 to 1.2 uA at fb = ref).
Vdd vdd 0 {vdd}
Vr ref 0 1.0
Vfb fb 0 1.0
Vo vo 0 1.2
Vmo vo vout 0
* The bias enabled: its en_v at vdd and enb_v at 0, the levels that sescap_en gives it
* while en is high. Its copies to the amplifier and the limit (ib_ea, ib_lim) stay open:
* those blocks are not in this bench, and an open PMOS copy carries no current.
Xb vdd 0 xb_ea ibh xb_lim ith vdd 0 nb sescap_bias
Xh 0 vout vhp ibh sescap_hpf
Vmr vdd vddr 0
Xr vddr 0 vout vhp ith fb ref nb sescap_rel
.control
dc vfb 0.95 1.12 0.25m
let vfb = v(fb)
let isink = i(vmo)
let irel = i(vmr)
write dc.raw vfb isink irel
.endc
.end
