* trace-pi chain stage deck: {title}
* Written from the template tracepi/decks/stage.sp. One stage of the chain alone, loaded as in the
* chain by the copies after it; one point a block below, each a driver model's input edges scaled
* to one threshold set's slews, both edges in one transient.
.include {models}
.include {netlist}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl(0 0 1 0)
{instances}
.control
set wr_singlescale
set wr_vecnames
save v(in) v(out)
{points}
quit
.endc
.end
