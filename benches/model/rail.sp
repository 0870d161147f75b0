* model/rail: the rail capacitance CL at the corner, for the model (sescap/model.py)
* The bench rail (benches/rail.inc: 100 pF of cap_cmim and the current sink, here at
* 0 A) driven at 1.2 V DC with AC 1: CL = Im(i)/w at 1 MHz, written to rail.raw.
.include $ROOT/benches/rail.inc
Visink isink 0 0
Vo vout 0 DC 1.2 AC 1
.control
ac lin 1 1meg 1meg
let cl = abs(imag(i(vo))) / (2 * pi * 1e6)
write rail.raw cl
.endc
.end
