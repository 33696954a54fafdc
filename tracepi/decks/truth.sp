* trace-pi truth and leakage deck: {title}
* Written from the template tracepi/decks/truth.sp. One DC operating point per input vector, at the
* tolerances of jobs.DC_OPTIONS, which resolve each vector's leakage to well under 1 pW.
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
