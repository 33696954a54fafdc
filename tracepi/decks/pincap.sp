* trace-pi pin capacitance deck: {title}
* Written from the template tracepi/decks/pincap.sp. The charge drawn from the input source over
* each swing, divided by the swing (architecture, section 8). Each swing is a transient of its own,
* from the operating point of the state before it. A session of one swing (pincap.edge.sp) starts
* instead from the initial conditions below.
.include {models}
.include {netlist}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
XDUT {ports} {cell}
CLOAD {out} 0 {cload}
{initial}
.control
set wr_singlescale
set wr_vecnames
save v({pin}) v({out}) v{pin}#branch
{points}
quit
.endc
.end
