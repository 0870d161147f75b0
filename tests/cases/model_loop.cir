* The model's small-signal loop (sescap/model.py, loop_gain) as ideal elements, around
* the Sescap loop probe, for tests/test_model.py
*
* Same probe as the top: Vlp in series from ea_out (driver side) to gate (driven
* side), Ilp pushing current into gate, AC magnitudes lpv and lpi. The network is
* loop_gain's, with the pass device's gate-drain capacitance reciprocal (Cgd = Cdg,
* one capacitor): the amplifier a transconductance gm_ea from fb through one pole
* tau_ea (the unit RC of node np) with output conductance go_ea; the pass device a
* transconductance gm_p with gds_p; the gate's capacitance cgg, of which cgd is to the
* rail; Rz || Cz from the gate to gz, Cc from gz to the rail; the divider r_div and the
* rail's capacitance c_load (the rail's part of cgd taken off it, so that the rail's
* total is c_load, as in loop_gain). The tests set every parameter before .control.
.param gm_ea=1 go_ea=1 tau_ea=1 gm_p=1 gds_p=1 cgg=1 cgd=0 cc=1 cz=1 rz=1 beta=1
.param r_div=1 c_load=1
.param lpv=0 lpi=0

* the amplifier: fb = beta vout through one pole, current into ea_out rises with fb
Efb fb 0 vout 0 {beta}
Gpl 0 np fb 0 1
Rpl np 0 1
Cpl np 0 {tau_ea}
Gea 0 ea_out np 0 {gm_ea}
Rea ea_out 0 {1/go_ea}
* loop probe
Vlp ea_out gate DC 0 AC {lpv}
Ilp 0 gate DC 0 AC {lpi}
* the pass device: current out of the rail rises with the gate
Cgs gate 0 {cgg-cgd}
Cgd gate vout {cgd}
Gp vout 0 gate 0 {gm_p}
Rds vout 0 {1/gds_p}
* the Miller network
Rz gate gz {rz}
Cz gate gz {cz}
Cc gz vout {cc}
* the divider and the rail
Rdiv vout 0 {r_div}
Cl vout 0 {c_load-cgd}

.control
set num_threads=1
alterparam lpv=1
alterparam lpi=0
reset
ac dec 40 10 1g
let vx = v(ea_out)
let vy = v(gate)
let ix = i(vlp)
write tian_v.raw vx vy ix
alterparam lpv=0
alterparam lpi=1
reset
ac dec 40 10 1g
let vx = v(ea_out)
let vy = v(gate)
let ix = i(vlp)
write tian_i.raw vx vy ix
.endc
.end
