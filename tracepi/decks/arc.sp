* trace-pi arc deck: {title}
* Written from the template tracepi/decks/arc.sp. One session, one point a block below:
* each block alters the stimulus, side inputs and load, runs a transient, writes the input,
* output and VDD current, and frees the plot (destroy all) before the next.
.include {models}
.include {netlist}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
XDUT {ports} {cell}
CLOAD {out} 0 1f
.control
set wr_singlescale
set wr_vecnames
save v({pin}) v({out}) vdd#branch
{points}
quit
.endc
.end
