* model/noise: the blocks' noise densities at the corner, for the model's output noise
* (sescap/model.py); the whole regulator's is model/noise_reg.sp
* Five circuits, each with its own .noise from 10 Hz to 10 MHz, 20 points a decade:
*  a. The amplifier as in the regulator (sescap_bias feeding its ib and the HPF's; the
*     HPF's vout pin at 1.2 V, vhp from the HPF; ref = 1.0 V; fb = ref + Vd with Vd at
*     the balance {vd_bal}), its output held by Vo at the gate level at 5 mA ({vg_5ma});
*     Ha turns the current into Vo into a voltage (1 V per A). inoise, referred to Vd,
*     is the input-referred noise of the amplifier with its bias and its boost path at
*     rest (ea_full.raw).
*  b. The same amplifier with the HPF's vhp held by an ideal source at its rest level
*     ({vhp_rest}) and the HPF's own node left apart: amplifier and bias, no boost path
*     noise (ea_bias.raw).
*  c. The same amplifier on ideal currents: ib from an ideal source at the bias branch
*     current of a ({ib_ea}), vhp ideal: the amplifier alone (ea_alone.raw).
*  d. The divider: the pass cell with its gate at vdd and vout held at 1.2 V; onoise at
*     fb is the divider's noise at the amplifier's input (div.raw).
*  e. The reference's 10 kOhm from the 1.0 V source to the ref pin (ref.raw).
* Nodes and sources carry a suffix for their circuit.
Vdd vdd 0 {vdd}

* a. amplifier, bias and boost network
* The bias enabled: its en_v at vdd and enb_v at 0, the levels that sescap_en gives it
* while en is high (the input's domain, present from the operating point on).
* Xba's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xba vdd 0 ibea ibha xba_lim xba_rel vdd 0 xba_nb sescap_bias
Xea vdd 0 refa fba outa vhpa ibea sescap_ea
Xha 0 hva vhpa ibha sescap_hpf
Vhva hva 0 1.2
Vrefa refa 0 1.0
Vda fba refa DC {vd_bal} AC 1
Voa outa 0 {vg_5ma}
Ha sa 0 Voa 1

* b. amplifier and bias, vhp ideal
* Xbb's outputs to the limit and the release path (ib_lim, ib_rel) stay open here: those
* blocks are not in this bench, and an open PMOS copy carries no current.
Xbb vdd 0 ibeb ibhb xbb_lim xbb_rel vdd 0 xbb_nb sescap_bias
Xeb vdd 0 refb fbb outb vhpb ibeb sescap_ea
Xhb 0 hvb vhpx ibhb sescap_hpf
Vhvb hvb 0 1.2
Vhpb vhpb 0 {vhp_rest}
Vrefb refb 0 1.0
Vdb fbb refb DC {vd_bal} AC 1
Vob outb 0 {vg_5ma}
Hb sb 0 Vob 1

* c. amplifier alone
Iibc vdd ibec {ib_ea}
Xec vdd 0 refc fbc outc vhpc ibec sescap_ea
Vhpc vhpc 0 {vhp_rest}
Vrefc refc 0 1.0
Vdc fbc refc DC {vd_bal} AC 1
Voc outc 0 {vg_5ma}
Hc sc 0 Voc 1

* d. divider
Vgd gd 0 {vdd}
Vod vod 0 DC 1.2 AC 1
.include $ROOT/benches/pass_code0.inc
Xpd vdd 0 gd vod fbd sescap_pass_code0

* e. reference resistor
Vre vre 0 DC 1.0 AC 1
Rre vre refe 10k

.control
op
noise v(sa) vda dec 20 10 10meg
setplot noise1
let in_v2 = inoise_spectrum^2
let out_v2 = onoise_spectrum^2
write ea_full.raw in_v2 out_v2
noise v(sb) vdb dec 20 10 10meg
setplot noise3
let in_v2 = inoise_spectrum^2
write ea_bias.raw in_v2
noise v(sc) vdc dec 20 10 10meg
setplot noise5
let in_v2 = inoise_spectrum^2
write ea_alone.raw in_v2
noise v(fbd) vod dec 20 10 10meg
setplot noise7
let out_v2 = onoise_spectrum^2
write div.raw out_v2
noise v(refe) vre dec 20 10 10meg
setplot noise9
let out_v2 = onoise_spectrum^2
write ref.raw out_v2
.endc
.end
