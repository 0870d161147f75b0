* Supply rejection of an ideal first-order path, for the PSR tests
*
* vout = vin / (1 + s r c): -20 log |vout/vin| = 10 log (1 + (f/fp)^2) with
* fp = 1/(2 pi r c), 318.3 Hz by default (30.0 dB at 10 kHz), swept from 10 Hz
* to 100 MHz by default (the band psr_min_db needs). Writes ac.raw,
* and the same data as ASCII in ac_ascii.raw.
.param r=1e6 c=0.5e-9
.csparam fstart=10
.csparam fstop=100e6
Vin vin 0 DC 1.8 AC 1
R1 vin vout {r}
C1 vout 0 {c}

.control
set num_threads=1
ac dec 20 $&fstart $&fstop
let vout = v(vout)
let vin = v(vin)
write ac.raw vout vin
set filetype=ascii
write ac_ascii.raw vout vin
.endc
.end
