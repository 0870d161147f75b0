* Output impedance of an ideal network, for the zout tests
*
* Iz pushes AC 1 A into vout through the ammeter Vzm, as the zout bench does. vout
* sees r0 in series with a parallel tank rp, l, c to ground:
*   Z(s) = r0 + 1 / (1/rp + 1/(s l) + s c),
* real and largest at f0 = 1/(2 pi sqrt(l c)), where |Z| = r0 + rp. Defaults:
* r0 = 0.05 Ohm, rp = 90 Ohm, c = 100 pF and l set so that f0 = 10^7.25 Hz
* (17.78 MHz, a point of the 20-a-decade sweep from 10 Hz). Writes ac.raw.
.param r0=0.05 rp=90 c=100e-12 f0={pwr(10, 7.25)}
.param l={1/(pwr(2*3.141592653589793*f0, 2)*c)}
.csparam fstart=10
.csparam fstop=100e6
Iz 0 zi DC 0 AC 1
Vzm zi vout DC 0
R0 vout tank {r0}
Rp tank 0 {rp}
L1 tank 0 {l}
C1 tank 0 {c}

.control
set num_threads=1
ac dec 20 $&fstart $&fstop
let vout = v(vout)
let iz = i(vzm)
write ac.raw vout iz
.endc
.end
