* trace-pi net deck: {title}
* Written from the template tracepi/decks/net.sp. One net rebuilt from its SPEF: the driving cell, the
* RC tree as R and C elements between the SPEF's nodes, and a receiving cell on each sink. The driver's
* input rises then falls in one transient; the input and the net's driver and sink nodes are written.
{includes}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl({pwl})
{driver}
{tree}
{receivers}
.control
set wr_singlescale
set wr_vecnames
save v(in) {nodes}
tran {tstep} {tstop} 0 {tmax}
wrdata {wave} v(in) {nodes}
echo "point = 0"
destroy all
quit
.endc
.end
