* loop: loop gain by Tian's method at the pass-gate probe, at the load {iload} and trim code {code}
* Operating point first (with .nodeset), written for the post step to assert
* (vout within 30 mV of the code's nominal output, 1.2 V at code 0, given to the post
* step as --trim-code; bias branch within 50% of design); then two AC runs:
* voltage injection (lpv = 1) and current injection (lpi = 1). A third AC run pushes
* current into vout alone (lpo = 1, the probe at 0): v(fb)/v(vout) is then the
* transfer from the output to the amplifier's input through the divider, the selected
* tap switch and the fb node's capacitance, whose -3 dB point is the fb pole. (In the
* probe's runs fb also moves through the amplifier's own capacitances from ea_out,
* which the probe drives: there the ratio is not the divider's.)
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
.param lp_v=1 lp_i=0 lp_o=0
* code: the trim code, -32 to +31 (signoff's at = {code = ...}); 0, the reset code, unless set.
.param code=0
Visink isink 0 {iload}
* AC current into the output for the fb pole's run only (no DC: the operating point and
* the probe's runs are unchanged)
Iout 0 vout DC 0 AC {lp_o}
Vin vin 0 {vdd}
Vr vr 0 1.0
Rr vr vref 10k
* trim[5:0]: the code's two's complement bits, u = code mod 64, bit k = floor(u/2^k) mod 2,
* each from its own inverter (Xt5..Xt0 below, the chip's 1.2 V logic) whose input Vt<k>
* sits at the inverse level, 1.2 V (1 - bit k); code 0 puts every bit at 0 V, the
* untrimmed divider. The decoder (on vout) at transistor level (sescap_opsup: the flow's
* netlist on the kit's sg13g2 cells): d_cosim serves transients only, and this deck is an
* operating point and AC.
.param trim_u={code - 64*floor(code/64)}
Vt5 trim5_in 0 {1.2*(1 - (floor(trim_u/32) - 2*floor(trim_u/64)))}
Vt4 trim4_in 0 {1.2*(1 - (floor(trim_u/16) - 2*floor(trim_u/32)))}
Vt3 trim3_in 0 {1.2*(1 - (floor(trim_u/8) - 2*floor(trim_u/16)))}
Vt2 trim2_in 0 {1.2*(1 - (floor(trim_u/4) - 2*floor(trim_u/8)))}
Vt1 trim1_in 0 {1.2*(1 - (floor(trim_u/2) - 2*floor(trim_u/4)))}
Vt0 trim0_in 0 {1.2*(1 - (trim_u - 2*floor(trim_u/2)))}
* The decoder's supply from a 1.2 V source of its own (sescap_opsup): on vout the
* operating point failed at ss_hot (design notes, 32).
Vdtrim vdtrim 0 1.2
Xdut vin vout vref 0 en trim5 trim4 trim3 trim2 trim1 trim0 vdtrim sescap_opsup lpv={lp_v} lpi={lp_i}
* en and trim[5:0] from the chip's 1.2 V logic (benches/drivers.inc): each pin from the
* kit's sg13g2_inv_1 on the logic's own supply vdl, 1.2 V from a source of its own. The
* drivers are called after Xdut, so that the regulator's mismatch draws are as before.
.include $ROOT/benches/drivers.inc
Vdl vdl 0 1.2
* en high: the chip's 1.2 V logic supply is up before the input, so en sits at 1.2 V
* throughout, with the input present from the operating point on.
Xen en 0 vdl logic_inv                ; its input at 0: en at vdl
Xt5 trim5 trim5_in vdl logic_inv
Xt4 trim4 trim4_in vdl logic_inv
Xt3 trim3 trim3_in vdl logic_inv
Xt2 trim2 trim2_in vdl logic_inv
Xt1 trim1 trim1_in vdl logic_inv
Xt0 trim0 trim0_in vdl logic_inv
* The enable's outputs are set on (en_v at the input, enb_v at vss) in the nodeset too, so
* that the operating point starts from the enabled state (design notes, 25).
.nodeset v(vout)=1.2 v(xdut.xcore.en_v)={vdd} v(xdut.xcore.enb_v)=0
* A 1 TOhm shunt from every node to ground for the operating point's Newton runs: the
* release path's level sink MLS has its gate z held at rest only by the leakage of MP2
* and MNZ, femtoamperes at -40 C, and at the crossing corner ss, 2.0 V, -40 C no load
* ngspice found no operating point without it (gmin and source stepping and the
* transient fallback each failed; design notes, 41); 1 pA per volt at a node.
.option rshunt=1e12
* The select lines as the decoder drives them at this code (sel_n[code + 32] at vss, every
* other line at the rail's 1.2 V), as the operating point's starting guess: at code 0 the
* same guess as benches/sel_code0.inc, which halved the operating point's time at tt. A
* guess only: the operating point is the circuit's own.
.nodeset v(xdut.sel_n0)={1.2*min(1, abs(code + 32 - 0))} v(xdut.sel_n1)={1.2*min(1, abs(code + 32 - 1))} v(xdut.sel_n2)={1.2*min(1, abs(code + 32 - 2))} v(xdut.sel_n3)={1.2*min(1, abs(code + 32 - 3))}
.nodeset v(xdut.sel_n4)={1.2*min(1, abs(code + 32 - 4))} v(xdut.sel_n5)={1.2*min(1, abs(code + 32 - 5))} v(xdut.sel_n6)={1.2*min(1, abs(code + 32 - 6))} v(xdut.sel_n7)={1.2*min(1, abs(code + 32 - 7))}
.nodeset v(xdut.sel_n8)={1.2*min(1, abs(code + 32 - 8))} v(xdut.sel_n9)={1.2*min(1, abs(code + 32 - 9))} v(xdut.sel_n10)={1.2*min(1, abs(code + 32 - 10))} v(xdut.sel_n11)={1.2*min(1, abs(code + 32 - 11))}
.nodeset v(xdut.sel_n12)={1.2*min(1, abs(code + 32 - 12))} v(xdut.sel_n13)={1.2*min(1, abs(code + 32 - 13))} v(xdut.sel_n14)={1.2*min(1, abs(code + 32 - 14))} v(xdut.sel_n15)={1.2*min(1, abs(code + 32 - 15))}
.nodeset v(xdut.sel_n16)={1.2*min(1, abs(code + 32 - 16))} v(xdut.sel_n17)={1.2*min(1, abs(code + 32 - 17))} v(xdut.sel_n18)={1.2*min(1, abs(code + 32 - 18))} v(xdut.sel_n19)={1.2*min(1, abs(code + 32 - 19))}
.nodeset v(xdut.sel_n20)={1.2*min(1, abs(code + 32 - 20))} v(xdut.sel_n21)={1.2*min(1, abs(code + 32 - 21))} v(xdut.sel_n22)={1.2*min(1, abs(code + 32 - 22))} v(xdut.sel_n23)={1.2*min(1, abs(code + 32 - 23))}
.nodeset v(xdut.sel_n24)={1.2*min(1, abs(code + 32 - 24))} v(xdut.sel_n25)={1.2*min(1, abs(code + 32 - 25))} v(xdut.sel_n26)={1.2*min(1, abs(code + 32 - 26))} v(xdut.sel_n27)={1.2*min(1, abs(code + 32 - 27))}
.nodeset v(xdut.sel_n28)={1.2*min(1, abs(code + 32 - 28))} v(xdut.sel_n29)={1.2*min(1, abs(code + 32 - 29))} v(xdut.sel_n30)={1.2*min(1, abs(code + 32 - 30))} v(xdut.sel_n31)={1.2*min(1, abs(code + 32 - 31))}
.nodeset v(xdut.sel_n32)={1.2*min(1, abs(code + 32 - 32))} v(xdut.sel_n33)={1.2*min(1, abs(code + 32 - 33))} v(xdut.sel_n34)={1.2*min(1, abs(code + 32 - 34))} v(xdut.sel_n35)={1.2*min(1, abs(code + 32 - 35))}
.nodeset v(xdut.sel_n36)={1.2*min(1, abs(code + 32 - 36))} v(xdut.sel_n37)={1.2*min(1, abs(code + 32 - 37))} v(xdut.sel_n38)={1.2*min(1, abs(code + 32 - 38))} v(xdut.sel_n39)={1.2*min(1, abs(code + 32 - 39))}
.nodeset v(xdut.sel_n40)={1.2*min(1, abs(code + 32 - 40))} v(xdut.sel_n41)={1.2*min(1, abs(code + 32 - 41))} v(xdut.sel_n42)={1.2*min(1, abs(code + 32 - 42))} v(xdut.sel_n43)={1.2*min(1, abs(code + 32 - 43))}
.nodeset v(xdut.sel_n44)={1.2*min(1, abs(code + 32 - 44))} v(xdut.sel_n45)={1.2*min(1, abs(code + 32 - 45))} v(xdut.sel_n46)={1.2*min(1, abs(code + 32 - 46))} v(xdut.sel_n47)={1.2*min(1, abs(code + 32 - 47))}
.nodeset v(xdut.sel_n48)={1.2*min(1, abs(code + 32 - 48))} v(xdut.sel_n49)={1.2*min(1, abs(code + 32 - 49))} v(xdut.sel_n50)={1.2*min(1, abs(code + 32 - 50))} v(xdut.sel_n51)={1.2*min(1, abs(code + 32 - 51))}
.nodeset v(xdut.sel_n52)={1.2*min(1, abs(code + 32 - 52))} v(xdut.sel_n53)={1.2*min(1, abs(code + 32 - 53))} v(xdut.sel_n54)={1.2*min(1, abs(code + 32 - 54))} v(xdut.sel_n55)={1.2*min(1, abs(code + 32 - 55))}
.nodeset v(xdut.sel_n56)={1.2*min(1, abs(code + 32 - 56))} v(xdut.sel_n57)={1.2*min(1, abs(code + 32 - 57))} v(xdut.sel_n58)={1.2*min(1, abs(code + 32 - 58))} v(xdut.sel_n59)={1.2*min(1, abs(code + 32 - 59))}
.nodeset v(xdut.sel_n60)={1.2*min(1, abs(code + 32 - 60))} v(xdut.sel_n61)={1.2*min(1, abs(code + 32 - 61))} v(xdut.sel_n62)={1.2*min(1, abs(code + 32 - 62))} v(xdut.sel_n63)={1.2*min(1, abs(code + 32 - 63))}
.control
op
let vout = v(vout)
let ib = i(v.xdut.xcore.vib)
write op.raw vout ib
ac dec 40 10 1g
let vx = v(xdut.xcore.ea_out)
let vy = v(xdut.xcore.gate)
let ix = i(v.xdut.xcore.vlp)
write tian_v.raw vx vy ix
alterparam lp_v=0
alterparam lp_i=1
reset
op
let vout = v(vout)
let ib = i(v.xdut.xcore.vib)
write op2.raw vout ib
ac dec 40 10 1g
let vx = v(xdut.xcore.ea_out)
let vy = v(xdut.xcore.gate)
let ix = i(v.xdut.xcore.vlp)
write tian_i.raw vx vy ix
alterparam lp_i=0
alterparam lp_o=1
reset
ac dec 40 10 1g
let vfb = v(xdut.xcore.fb)
let vo = v(vout)
write fb.raw vfb vo
.endc
.end
