* trace-pi arc deck: {title}
* Written from the template tracepi/decks/arc.sp. One session, one point a block below:
* each block sets the side inputs and load, then runs the input's rising edge and its falling
* edge as two transients, each from the operating point of the state before its edge, writes
* the input, output and VDD current of each, and frees the plot (destroy all) before the next.
* A session of one edge (arc.edge.sp) starts instead from the initial conditions below (uic).
.include {models}
.include {netlist}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
XDUT {ports} {cell}
CLOAD {out} 0 1f
{initial}
.control
set wr_singlescale
set wr_vecnames
save v({pin}) v({out}) vdd#branch
{points}
quit
.endc
.end
