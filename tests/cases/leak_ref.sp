* Leakage reference: one DC operating point of a one-input cell (ports VSS VDD A Y) at ngspice's
* default tolerances with gmin lowered to 1e-15 S; the test fills in the model file, the netlist,
* the supply and the input's level, and computes the static power as -V*I over VDD and the input.
* VSS's current is printed too, so that the test can check that the currents add up to zero.
.include {models}
.include {netlist}
.temp {temp}
.option gmin=1e-15
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 dc {va}
XDUT vss vdd a y {cell}
.control
set numdgt=12
op
print v(y) i(vdd) i(va) i(vss)
echo "point = 0"
quit
.endc
.end
