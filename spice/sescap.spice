* sescap: capacitor-less LDO, top level (hand-written); ports vin vout vref vss en trim5..trim0
* en: enable, 1.2 V CMOS levels from the chip's logic (low at most 0.3 V, high at least
* 0.9 V), into gates only. sescap_en, a static function of en and vin with no state of its
* own, shifts it to the input's domain (en_v high while enabled, enb_v high while off);
* off, the bias is held at zero current, which turns off
* the amplifier and the high-pass network (every current of theirs is a mirror of it),
* and sescap_en pulls the pass gate to vin.
* sescap_core holds every analog block and the probe; its select lines sel_n0..sel_n63
* come from the decoder. sescap, the top, is the core with the decoder at transistor
* level (the flow's routed netlist on the kit's sg13g2 cells); sescap_dsim is the same
* core with the decoder's routed netlist run in Icarus through ngspice's d_cosim, for
* transient benches, where the transistor netlist made a run about three times as long
* (dc at tt: 22.6 s against 8.4 s). d_cosim serves transients only: the benches that
* read the decoder's own current or its outputs while the rail rises (iq, startup,
* startup_slow) use sescap, and the operating-point and AC benches sescap_opsup, the
* decoder at transistor level on a supply pin of its own (the datasheet, section "Trim").
* Start-up: the decoder's supply is vout. Until the rail passes 0.2 to 0.6 V (ff_hot to
* ss_cold) the cells do not resolve the code and every select line follows vout, at or
* above the taps (5/6 of vout): every tap switch is off, fb rests below its tap, and the
* amplifier holds the pass device on, so the regulator starts as with a fixed divider.
* Then the selected line falls to vss, the others stay at vout, and fb joins its tap; no
* state of the lines can lift fb above a tap and hold the pass device off (benches/startup.sp).
* trim5..trim0: the output trim, trim[5:0] of the datasheet, a static two's complement
* code from the chip's 1.2 V logic, -32 to +31 (0, the reset code, gives the divider's
* untrimmed ratio of 5/6). The decoder sescap_trim (sg13g2 cells from the OpenROAD flow)
* runs on vout, the 1.2 V rail it trims, and turns the code into the one-cold select
* lines sel_n0..sel_n63 of sescap_pass's tap switches (tap j = code + 32).
* The loop probe at the pass gate (Tian's method): Vlp in series from the amplifier's
* output to the gate, Ilp into the gate; both AC magnitudes default to 0.
.include $ROOT/spice/sescap_trim_dsim.spice

.subckt sescap_core vin vout vref vss en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19
+ sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31
+ sel_n32 sel_n33 sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40 sel_n41 sel_n42 sel_n43
+ sel_n44 sel_n45 sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52 sel_n53 sel_n54 sel_n55
+ sel_n56 sel_n57 sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 lpv=0 lpi=0
vien vin vdd_en 0                     ; ammeter on the enable's supply (its current while on: R1's)
xen vdd_en vss en gate en_v enb_v sescap_en
xbias vin vss ib_ea ib_hp ib_lim ib_rel en_v enb_v nb sescap_bias
vib ib_ea ib_ea_in 0                  ; ammeter on the amplifier's bias branch (operating-point checks)
xea vin vss vref fb ea_out vhp ib_ea_in sescap_ea
Vlp ea_out gate DC 0 AC {lpv}
Ilp vss gate DC 0 AC {lpi}
xhpf vss vout vhp ib_hp sescap_hpf
xpass vin vss gate vout fb sel_n63 sel_n62 sel_n61 sel_n60 sel_n59 sel_n58 sel_n57 sel_n56 sel_n55
+ sel_n54 sel_n53 sel_n52 sel_n51 sel_n50 sel_n49 sel_n48 sel_n47 sel_n46 sel_n45 sel_n44 sel_n43
+ sel_n42 sel_n41 sel_n40 sel_n39 sel_n38 sel_n37 sel_n36 sel_n35 sel_n34 sel_n33 sel_n32 sel_n31
+ sel_n30 sel_n29 sel_n28 sel_n27 sel_n26 sel_n25 sel_n24 sel_n23 sel_n22 sel_n21 sel_n20 sel_n19
+ sel_n18 sel_n17 sel_n16 sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7
+ sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 sescap_pass
xilim vin vss gate vref ib_lim sescap_ilim    ; over-current limit: current into the gate above about 10 mA
xrel vin vss vout vhp ib_rel fb vref nb sescap_rel    ; release path: a rail sink while vout rises fast or stands high
.ends

.subckt sescap vin vout vref vss en trim5 trim4 trim3 trim2 trim1 trim0 lpv=0 lpi=0
xcore vin vout vref vss en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9
+ sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21
+ sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31 sel_n32 sel_n33
+ sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40 sel_n41 sel_n42 sel_n43 sel_n44 sel_n45
+ sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52 sel_n53 sel_n54 sel_n55 sel_n56 sel_n57
+ sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 sescap_core lpv={lpv} lpi={lpi}
vdec vout vdd_trim 0                  ; ammeter on the decoder's supply (the no-load current's share)
xtrim vdd_trim vss trim0 trim1 trim2 trim3 trim4 trim5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6
+ sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18
+ sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30
+ sel_n31 sel_n32 sel_n33 sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40 sel_n41 sel_n42
+ sel_n43 sel_n44 sel_n45 sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52 sel_n53 sel_n54
+ sel_n55 sel_n56 sel_n57 sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 sescap_trim
.ends

* sescap_opsup: sescap with the decoder's supply on a pin of its own, vdd_trim, for the
* operating-point and AC benches, which hold it at 1.2 V from an ideal source. With the
* decoder on vout, ngspice's operating point failed at ss_hot (gmin stepping, source
* stepping and the transient operating point each ended in NaN; design notes, 32); on
* its own 1.2 V it converges. The select lines then sit at 1.2 V or vss instead of vout
* (1.19 to 1.21 V) or vss: every unselected switch stays off with its gate 0.16 V above
* fb, the selected one on; the decoder's few nA no longer load vout.
.subckt sescap_opsup vin vout vref vss en trim5 trim4 trim3 trim2 trim1 trim0 vdd_trim lpv=0 lpi=0
xcore vin vout vref vss en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9
+ sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21
+ sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31 sel_n32 sel_n33
+ sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40 sel_n41 sel_n42 sel_n43 sel_n44 sel_n45
+ sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52 sel_n53 sel_n54 sel_n55 sel_n56 sel_n57
+ sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 sescap_core lpv={lpv} lpi={lpi}
xtrim vdd_trim vss trim0 trim1 trim2 trim3 trim4 trim5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6
+ sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18
+ sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30
+ sel_n31 sel_n32 sel_n33 sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40 sel_n41 sel_n42
+ sel_n43 sel_n44 sel_n45 sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52 sel_n53 sel_n54
+ sel_n55 sel_n56 sel_n57 sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 sescap_trim
.ends

.subckt sescap_dsim vin vout vref vss en trim5 trim4 trim3 trim2 trim1 trim0 lpv=0 lpi=0
xcore vin vout vref vss en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9
+ sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21
+ sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31 sel_n32 sel_n33
+ sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40 sel_n41 sel_n42 sel_n43 sel_n44 sel_n45
+ sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52 sel_n53 sel_n54 sel_n55 sel_n56 sel_n57
+ sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 sescap_core lpv={lpv} lpi={lpi}
xtrim vout vss trim0 trim1 trim2 trim3 trim4 trim5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6
+ sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18
+ sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30
+ sel_n31 sel_n32 sel_n33 sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39 sel_n40 sel_n41 sel_n42
+ sel_n43 sel_n44 sel_n45 sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51 sel_n52 sel_n53 sel_n54
+ sel_n55 sel_n56 sel_n57 sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63 sescap_trim_dsim
.ends
