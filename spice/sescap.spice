* sescap: capacitor-less LDO, top level (hand-written); ports vin vout vref vss en
* en: enable, 1.2 V CMOS levels from the chip's logic (low at most 0.3 V, high at least
* 0.9 V), into gates only. sescap_en shifts it to the input's domain (en_v high while
* enabled, enb_v high while off); off, the bias is held at zero current, which turns off
* the amplifier and the high-pass network (every current of theirs is a mirror of it),
* and sescap_en pulls the pass gate to vin.
* The loop probe at the pass gate (Tian's method): Vlp in series from the amplifier's
* output to the gate, Ilp into the gate; both AC magnitudes default to 0.
.subckt sescap vin vout vref vss en lpv=0 lpi=0
xen vin vss en vout gate en_v enb_v sescap_en
xbias vin vss ib_ea ib_hp ib_lim ib_rel en_v enb_v sescap_bias
vib ib_ea ib_ea_in 0                  ; ammeter on the amplifier's bias branch (operating-point checks)
xea vin vss vref fb ea_out vhp ib_ea_in sescap_ea
Vlp ea_out gate DC 0 AC {lpv}
Ilp vss gate DC 0 AC {lpi}
xhpf vss vout vhp ib_hp sescap_hpf
xpass vin vss gate vout fb sescap_pass
xilim vin vss gate vref ib_lim sescap_ilim    ; over-current limit: current into the gate above about 10 mA
xrel vin vss vout vhp ib_rel fb vref sescap_rel    ; release path: a rail sink while vout rises fast
.ends
