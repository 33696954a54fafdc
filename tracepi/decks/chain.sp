* trace-pi chain deck: {title}
* Written from the template tracepi/decks/chain.sp. The whole chain of the chain experiment: copies of
* the cell, each driving the next through the arc's pin, side inputs on their rails, the last stage
* loaded by one more copy. Each node's DC level with the input low and with it high, then one
* transient in which the input rises and then falls; every node from n0 (the input) on is written.
.include {models}
.include {netlist}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
VDD vdd 0 {vdd}
VSS vss 0 0
VIN n0 0 pwl(0 0 1 0)
{instances}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save {nodes}
op
print {nodes}
echo "point = 0"
destroy all
alter @vin[pwl] = [ 0 {vdd} 1 {vdd} ]
op
print {nodes}
echo "point = 1"
destroy all
alter @vin[pwl] = [ {pwl} ]
tran {tstep} {tstop} 0 {tmax}
wrdata {wave} {nodes}
echo "point = 2"
destroy all
quit
.endc
.end
