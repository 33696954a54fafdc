* settled arc: MAJIxp5 C falling to Y rising, from a state held since the operating point
* Written for tests/test_settled_arc.py. C is high at the operating point and falls along the
* driver's falling waveform; B and A hold the side state; Y drives a plain capacitor.
.include {models}
.include {netlist}
.temp {temp}
.option reltol=1e-4 trtol=0.1 chgtol=1e-18
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 dc {a}
VB b 0 dc {b}
VC c 0 pwl({pwl})
XDUT {ports} {cell}
CLOAD y 0 {cload}
.control
tran {tmax} {tstop} 0 {tmax}
meas tran delay trig v(c) val={half} fall=1 targ v(y) val={half} rise=1
quit
.endc
.end
