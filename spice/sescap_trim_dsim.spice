* sescap_trim_dsim: the trim's decoder for the regulator's transient benches, the
* flow's routed gate netlist (6_final.v, the kit's sg13g2 cell models) run in Icarus
* through ngspice's d_cosim (sim/sescap_trim_dsim.v, compiled by make netlist into
* build/dsim/). Ports as sescap_trim: vdd vss trim0..trim5 sel_n0..sel_n63.
* In: each trim bit read against the bench's ground (vss is ground in every bench),
* low below 0.5 V and high above 0.7 V (the chip's 1.2 V logic).
* Out: each select line is the logic level times v(vdd, vss), as the cells' static
* CMOS outputs sit at their supply (the rail vout) or at vss; 1 ns edges.
* Left out: the cells' supply current and leakage, and their outputs while vdd is too
* low for the cells to switch; the benches that read those (iq, startup, startup_slow)
* and every .op or .ac bench run the decoder at transistor level (sescap_trim).
* d_cosim serves one transient a process: a deck calls tran once and nothing else.
.subckt sescap_trim_dsim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 sel_n0 sel_n1 sel_n2 sel_n3
+ sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27
+ sel_n28 sel_n29 sel_n30 sel_n31 sel_n32 sel_n33 sel_n34 sel_n35 sel_n36 sel_n37 sel_n38 sel_n39
+ sel_n40 sel_n41 sel_n42 sel_n43 sel_n44 sel_n45 sel_n46 sel_n47 sel_n48 sel_n49 sel_n50 sel_n51
+ sel_n52 sel_n53 sel_n54 sel_n55 sel_n56 sel_n57 sel_n58 sel_n59 sel_n60 sel_n61 sel_n62 sel_n63
atrim_in [trim5 trim4 trim3 trim2 trim1 trim0 ] [ d5 d4 d3 d2 d1 d0 ] trim_in
atrim_dec [d5 d4 d3 d2 d1 d0 ] [ q63 q62 q61 q60 q59 q58 q57 q56 q55
+ q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39
+ q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23
+ q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7
+ q6 q5 q4 q3 q2 q1 q0 ] trim_dec
atrim_out [q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ ] [ u63 u62 u61 u60 u59 u58 u57 u56 u55 u54 u53 u52 u51 u50 u49
+ u48 u47 u46 u45 u44 u43 u42 u41 u40 u39 u38 u37 u36 u35 u34 u33
+ u32 u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17
+ u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ u0 ] trim_out
.model trim_in adc_bridge(in_low=0.5 in_high=0.7)
.model trim_dec d_cosim simulation="ivlng" sim_args=["$ROOT/build/dsim/sescap_trim_dsim.vvp"]
.model trim_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
Bsel0 sel_n0 vss V = v(u0) * v(vdd, vss)
Bsel1 sel_n1 vss V = v(u1) * v(vdd, vss)
Bsel2 sel_n2 vss V = v(u2) * v(vdd, vss)
Bsel3 sel_n3 vss V = v(u3) * v(vdd, vss)
Bsel4 sel_n4 vss V = v(u4) * v(vdd, vss)
Bsel5 sel_n5 vss V = v(u5) * v(vdd, vss)
Bsel6 sel_n6 vss V = v(u6) * v(vdd, vss)
Bsel7 sel_n7 vss V = v(u7) * v(vdd, vss)
Bsel8 sel_n8 vss V = v(u8) * v(vdd, vss)
Bsel9 sel_n9 vss V = v(u9) * v(vdd, vss)
Bsel10 sel_n10 vss V = v(u10) * v(vdd, vss)
Bsel11 sel_n11 vss V = v(u11) * v(vdd, vss)
Bsel12 sel_n12 vss V = v(u12) * v(vdd, vss)
Bsel13 sel_n13 vss V = v(u13) * v(vdd, vss)
Bsel14 sel_n14 vss V = v(u14) * v(vdd, vss)
Bsel15 sel_n15 vss V = v(u15) * v(vdd, vss)
Bsel16 sel_n16 vss V = v(u16) * v(vdd, vss)
Bsel17 sel_n17 vss V = v(u17) * v(vdd, vss)
Bsel18 sel_n18 vss V = v(u18) * v(vdd, vss)
Bsel19 sel_n19 vss V = v(u19) * v(vdd, vss)
Bsel20 sel_n20 vss V = v(u20) * v(vdd, vss)
Bsel21 sel_n21 vss V = v(u21) * v(vdd, vss)
Bsel22 sel_n22 vss V = v(u22) * v(vdd, vss)
Bsel23 sel_n23 vss V = v(u23) * v(vdd, vss)
Bsel24 sel_n24 vss V = v(u24) * v(vdd, vss)
Bsel25 sel_n25 vss V = v(u25) * v(vdd, vss)
Bsel26 sel_n26 vss V = v(u26) * v(vdd, vss)
Bsel27 sel_n27 vss V = v(u27) * v(vdd, vss)
Bsel28 sel_n28 vss V = v(u28) * v(vdd, vss)
Bsel29 sel_n29 vss V = v(u29) * v(vdd, vss)
Bsel30 sel_n30 vss V = v(u30) * v(vdd, vss)
Bsel31 sel_n31 vss V = v(u31) * v(vdd, vss)
Bsel32 sel_n32 vss V = v(u32) * v(vdd, vss)
Bsel33 sel_n33 vss V = v(u33) * v(vdd, vss)
Bsel34 sel_n34 vss V = v(u34) * v(vdd, vss)
Bsel35 sel_n35 vss V = v(u35) * v(vdd, vss)
Bsel36 sel_n36 vss V = v(u36) * v(vdd, vss)
Bsel37 sel_n37 vss V = v(u37) * v(vdd, vss)
Bsel38 sel_n38 vss V = v(u38) * v(vdd, vss)
Bsel39 sel_n39 vss V = v(u39) * v(vdd, vss)
Bsel40 sel_n40 vss V = v(u40) * v(vdd, vss)
Bsel41 sel_n41 vss V = v(u41) * v(vdd, vss)
Bsel42 sel_n42 vss V = v(u42) * v(vdd, vss)
Bsel43 sel_n43 vss V = v(u43) * v(vdd, vss)
Bsel44 sel_n44 vss V = v(u44) * v(vdd, vss)
Bsel45 sel_n45 vss V = v(u45) * v(vdd, vss)
Bsel46 sel_n46 vss V = v(u46) * v(vdd, vss)
Bsel47 sel_n47 vss V = v(u47) * v(vdd, vss)
Bsel48 sel_n48 vss V = v(u48) * v(vdd, vss)
Bsel49 sel_n49 vss V = v(u49) * v(vdd, vss)
Bsel50 sel_n50 vss V = v(u50) * v(vdd, vss)
Bsel51 sel_n51 vss V = v(u51) * v(vdd, vss)
Bsel52 sel_n52 vss V = v(u52) * v(vdd, vss)
Bsel53 sel_n53 vss V = v(u53) * v(vdd, vss)
Bsel54 sel_n54 vss V = v(u54) * v(vdd, vss)
Bsel55 sel_n55 vss V = v(u55) * v(vdd, vss)
Bsel56 sel_n56 vss V = v(u56) * v(vdd, vss)
Bsel57 sel_n57 vss V = v(u57) * v(vdd, vss)
Bsel58 sel_n58 vss V = v(u58) * v(vdd, vss)
Bsel59 sel_n59 vss V = v(u59) * v(vdd, vss)
Bsel60 sel_n60 vss V = v(u60) * v(vdd, vss)
Bsel61 sel_n61 vss V = v(u61) * v(vdd, vss)
Bsel62 sel_n62 vss V = v(u62) * v(vdd, vss)
Bsel63 sel_n63 vss V = v(u63) * v(vdd, vss)
.ends sescap_trim_dsim
