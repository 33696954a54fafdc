* trace-pi state deck: {title}
* Written from the template tracepi/decks/state.sp. The DC solution of every node of the cell in each
* state below, at the tolerances of the truth deck, printed whole: the initial conditions of a
* transient whose own operating point ngspice could not find.
.include {models}
.include {netlist}
.temp {temp}
.option reltol={reltol} abstol={abstol} gmin={gmin}
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
XDUT {ports} {cell}
.control
set numdgt=12
{points}
quit
.endc
.end
