* release_edges: the release of 5 mA to {ifinal} over an edge of {edge}, at trim code {code}
* (design review, section "Review of the modes", F2 and G3; architecture, "After the modes
* landed": the rail at most 1.320 V for release edges of 0.5 to 5 us, 5 mA to 50 uA and to
* 0, every corner, at the reset code and at codes -32 and +31).
* The sink sits at 5 mA from the operating point and falls linearly to {ifinal} from
* 4 us to 4 us + {edge}; the run ends 8 us after the edge (at every corner and case the
* output was quiet within 0.4 mV p-p from 2 us on and in the run's last 2 us: signoff sim
* of the 120 cases with a run of 8 us before the edge and 10 us after, 2026-12-25). The trim bits are at the code
* from the operating point on; the decoder (on vout) runs in Icarus through d_cosim
* (sescap_dsim), which holds its select lines at their initial level in the operating
* point and sets them at the run's first event (design notes, 27): the output settles at
* the code's level in the first microseconds. The post step prints peak_v, the highest
* output from the edge's start to the run's end, and nothing unless vout is quiet within
* 1 mV in the 2 us before the edge and in the last 2 us and, in both, within 30 mV of the
* code's nominal output.
* edge: the release's duration (signoff's at = {edge = ...}); 500 ns unless set.
* ifinal: the load after the release; 50 uA unless set.
* code: the trim code, -32 to +31; 0, the reset code, unless set.
.include $ROOT/spice/sescap.spice
.include $ROOT/benches/rail.inc
.param edge=500n ifinal=50u code=0
.param trel=4u
.csparam tstop={trel + edge + 8u}
Visink isink 0 PWL(0 5m {trel} 5m {trel + edge} {ifinal})
Vin vin 0 {vdd}
Vr vr 0 1.0
Rr vr vref 10k
* trim[5:0]: the code's two's complement bits, u = code mod 64, bit k = floor(u/2^k) mod 2,
* each from its own inverter (Xt5..Xt0 below, the chip's 1.2 V logic) whose input Vt<k>
* sits at the inverse level, 1.2 V (1 - bit k); code 0 puts every bit at 0 V.
.param trim_u={code - 64*floor(code/64)}
Vt5 trim5_in 0 {1.2*(1 - (floor(trim_u/32) - 2*floor(trim_u/64)))}
Vt4 trim4_in 0 {1.2*(1 - (floor(trim_u/16) - 2*floor(trim_u/32)))}
Vt3 trim3_in 0 {1.2*(1 - (floor(trim_u/8) - 2*floor(trim_u/16)))}
Vt2 trim2_in 0 {1.2*(1 - (floor(trim_u/4) - 2*floor(trim_u/8)))}
Vt1 trim1_in 0 {1.2*(1 - (floor(trim_u/2) - 2*floor(trim_u/4)))}
Vt0 trim0_in 0 {1.2*(1 - (trim_u - 2*floor(trim_u/2)))}
Xdut vin vout vref 0 en trim5 trim4 trim3 trim2 trim1 trim0 sescap_dsim
* en and trim[5:0] from the chip's 1.2 V logic (benches/drivers.inc): each pin from the
* kit's sg13g2_inv_1 on the logic's own supply vdl, 1.2 V from a source of its own. The
* drivers are called after Xdut, so that the regulator's mismatch draws are as before.
.include $ROOT/benches/drivers.inc
Vdl vdl 0 1.2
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
.control
tran 2n $&tstop 0 5n
let vout = v(vout)
write tran.raw vout
.endc
.end
