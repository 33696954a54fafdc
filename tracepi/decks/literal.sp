* trace-pi literal driver deck: {title}
* Written from the template tracepi/decks/literal.sp. The arc of one point driven through the literal
* pair of inverters (straight ramp -> INVx1 -> INVx1 -> pin), to measure what the normalised driver
* waveform of the tables leaves out (architecture, section 5). The ramp's rising and falling edges
* are two transients, each from the operating point of the state before it.
.include {models}
.include {netlist}
{inv_include}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
VDD vdd 0 {vdd}
VSS vss 0 0
VRAMP ramp 0 pwl({pwl_rise})
XINV1 vss vdd ramp mid {inv}
XINV2 vss vdd mid {pin} {inv}
{sources}
XDUT {ports} {cell}
CLOAD {out} 0 {cload}
.control
set wr_singlescale
set wr_vecnames
save v({pin}) v({out}) vdd#branch
tran {tstep} {tstop} 0 {tmax}
wrdata {wave_rise} v({pin}) v({out}) vdd#branch
destroy all
alter @vramp[pwl] = [ {pwl_fall} ]
tran {tstep} {tstop} 0 {tmax}
wrdata {wave_fall} v({pin}) v({out}) vdd#branch
echo "point = 0"
destroy all
quit
.endc
.end
