* Load-step waveform that rings entirely below its pre-edge level (review D1)
*
* vout is a PWL source: 1.2 V until the load edge at 10 us, then ten turns 25 ns
* apart (20 MHz) between 1.10 and 1.19 V, never back up to 1.2 V, and a monotonic
* settle to 1.170 V; the release at 30 us rises to 1.26 V, recovers to 1.19 V,
* turns once more to 1.205 V and settles at 1.200 V. The corners of the PWL are
* the turning points (ngspice puts a time point on each):
*   load edge  tp0..tp9 = 1.100 1.190 1.110 1.185 1.120 1.180 1.130 1.178 1.150 1.176
*              first recovery 90 mV, then swings 80 75 65 60 50 48 28 26 mV: ring 80 mV
*   release    tp0..tp2 = 1.260 1.190 1.205: first recovery 70 mV, ring 15 mV
* The excursions against the pre-edge level read 100 mV of dip and 0 mV of rise
* after the load edge: the ring never goes above 1.2 V.
Vout vout 0 PWL(0 1.2 10u 1.2
+ 10.025u 1.100 10.050u 1.190 10.075u 1.110 10.100u 1.185 10.125u 1.120
+ 10.150u 1.180 10.175u 1.130 10.200u 1.178 10.225u 1.150 10.250u 1.176
+ 10.500u 1.170 30u 1.170
+ 30.100u 1.260 30.200u 1.190 30.300u 1.205 30.600u 1.200 50u 1.200)
Rl vout 0 1k

.control
set num_threads=1
tran 1n 50u 0 5n
let vout = v(vout)
write tran.raw vout
.endc
.end
