* pass_code0.inc: sescap_pass for the block benches, at the reset code (trim 0).
* sescap_pass takes the decoder's one-cold select lines sel_n[63:0] (its port order,
* sel_n[63] first); here they are tied as the decoder drives them at code 0, with no
* decoder: sel_n[32] (tap t[32], fb = 5/6 vout) to vss, every other line to vout, which
* holds its switch off. The regulator's own benches run the decoder itself (the top).
.subckt sescap_pass_code0 vdd vss gate vout fb
xp vdd vss gate vout fb vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout
+ vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout vss vout vout vout
+ vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout
+ vout vout vout vout vout vout vout vout vout vout sescap_pass
.ends
