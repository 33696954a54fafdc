* trace-pi driver deck: {title}
* Written from the template tracepi/decks/driver.sp. A straight ramp into two series inverters of
* the flavour; the second drives the pin node, loaded by a third inverter's input
* (SDDS-NCL Design: Analysis of Supply Voltage Scaling, section 3.2). After the transient, the pin's
* DC levels with the ramp low and high.
.include {models}
.include {netlist}
.temp {temp}
.option reltol={reltol} trtol=1 noinit
VDD vdd 0 {vdd}
VSS vss 0 0
VRAMP ramp 0 pwl({pwl})
XINV1 vss vdd ramp mid {inv}
XINV2 vss vdd mid pin {inv}
XLOAD vss vdd pin far {inv}
.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(pin)
tran {tstep} {tstop} 0 {tmax}
wrdata {wave} v(ramp) v(pin)
destroy all
* DC levels
dc vramp 0 {vdd} {vdd}
let pin_low = v(pin)[0]
let pin_high = v(pin)[1]
print pin_low
print pin_high
destroy all
echo "point = 0"
quit
.endc
.end
