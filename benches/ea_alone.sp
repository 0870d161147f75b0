* ea_alone: the error amplifier on its own, its DC gain d(out)/d(fb) at out = 0.3 V and
* out = vin - 0.5 V, for the drawn core's own row (signoff/core.toml)
* The amplifier alone: ib fed by an ideal 1.2 uA (the design's bias, about 1.2 uA at tt
* from sescap_bias), through the ammeter Vib; vhp held at the rest level that the HPF's
* diode gives it by a bench diode of the same size (sg13_hv_nmos 4u/2u) on its own ideal
* 1.2 uA, so the boost stays in its dead zone as in the regulator. ref = 1.0 V;
* fb = Vfb0 + Vdfb; out unloaded. Method and figures as in ea_gain.sp (the shared
* measurement ea_gain.inc): gain_low_db (out = 0.3 V), gain_high_db (out = vin - 0.5 V),
* fb_offset_low_mv, fb_offset_high_mv. The bias branch check there (0.6 to 1.8 uA)
* passes by construction; a dead amplifier still prints no gain (no crossing).
Vdd vdd 0 {vdd}
Iib vdd ib_src 1.2u
Vib ib_src ib_ea_in 0
Xea vdd 0 ref fb out vhp ib_ea_in sescap_ea
Ihp vdd vhp 1.2u
XMD vhp vhp 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
Vref ref 0 1.0
Vfb0 fb0 0 1.0
Vdfb fb fb0 0
.include $ROOT/benches/ea_gain.inc
.end
