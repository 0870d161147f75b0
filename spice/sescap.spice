* sescap: capacitor-less LDO, top level (hand-written); ports vin vout vref vss
* The loop probe at the pass gate (Tian's method): Vlp in series from the amplifier's
* output to the gate, Ilp into the gate; both AC magnitudes default to 0.
.subckt sescap vin vout vref vss lpv=0 lpi=0
xbias vin vss ib_ea ib_hp ib_lim sescap_bias
vib ib_ea ib_ea_in 0                  ; ammeter on the amplifier's bias branch (operating-point checks)
xea vin vss vref fb ea_out vhp ib_ea_in sescap_ea
Vlp ea_out gate DC 0 AC {lpv}
Ilp vss gate DC 0 AC {lpi}
xhpf vss vout vhp ib_hp sescap_hpf
xpass vin vss gate vout fb sescap_pass
xilim vin vss gate vref ib_lim sescap_ilim    ; over-current limit: current into the gate above about 10 mA
.ends
