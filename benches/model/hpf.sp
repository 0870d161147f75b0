* model/hpf: the boost network's transfer from vout to vhp, for the model (sescap/model.py)
* The circuit of boost_rest.sp: sescap_bias, sescap_ea with fb = ref = 1.0 V and its
* output held at 1.0 V, sescap_hpf with its vout pin at 1.2 V DC and AC 1, so vhp carries
* the amplifier's sensor gates as in the regulator. AC from 1 kHz to 1 GHz, 50 points a
* decade: v(vhp) written to hpf.raw; the model fits a first-order high-pass,
* alpha s tau / (1 + s tau), to it.
Vdd vdd 0 {vdd}
Vr r 0 1.0
* The bias enabled: its en_v at vdd and enb_v at 0, the levels that sescap_en gives it
* while en is high (the input's domain, present from the operating point on).
* Xb's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xb vdd 0 ibe ibh xb_lim xb_rel vdd 0 xb_nb sescap_bias
Vib ibe ibei 0
Xe vdd 0 r r out vhp ibei sescap_ea
Xh 0 hv vhp ibh sescap_hpf
Vh hv 0 DC 1.2 AC 1
Vg out 0 1.0
.control
ac dec 50 1k 1g
let vhp = v(vhp)
write hpf.raw vhp
.endc
.end
