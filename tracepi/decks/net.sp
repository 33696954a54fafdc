* trace-pi net deck: {title}
* Written from the template tracepi/decks/net.sp. One net rebuilt from its SPEF: the driving cell, the
* RC tree as R and C elements between the SPEF's nodes, and a receiving cell on each sink. The driver's
* input rises in one transient and falls in another, each from the operating point of the state before
* its edge; the input and the net's driver and sink nodes are written.
{includes}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl({pwl_rise})
{driver}
{tree}
{receivers}
.control
set wr_singlescale
set wr_vecnames
save v(in) {nodes}
tran {tstep} {tstop} 0 {tmax}
wrdata {wave_rise} v(in) {nodes}
destroy all
alter @vin[pwl] = [ {pwl_fall} ]
tran {tstep} {tstop} 0 {tmax}
wrdata {wave_fall} v(in) {nodes}
echo "point = 0"
destroy all
quit
.endc
.end
