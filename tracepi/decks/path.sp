* trace-pi path deck: {title}
* Written from the template tracepi/decks/path.sp. One timed path rebuilt with the netlist around it:
* every cell from the kit's netlists, every net's RC tree from the SPEF, the primary inputs held at the
* pair's levels and the launching input driven by the library's driver waveform. Each cell on the path
* has a supply source of its own, every other cell shares VDD. The supply is the parameter `supply`;
* one block below a step sets it, reloads the circuit, starts from each net's level under the first
* vector (.ic, uic), launches the edge after the settling time, and writes the path's pins, each net's
* driver node and the supply currents.
{includes}
.temp {temp}
.option reltol={reltol} trtol={trtol} chgtol={chgtol} noinit
.param supply={vdd}
* supplies
{supplies}
* primary inputs
{inputs}
* cells
{cells}
* nets
{nets}
* each net at its level under the first vector
{levels}
.control
set wr_singlescale
set wr_vecnames
{points}
quit
.endc
.end
