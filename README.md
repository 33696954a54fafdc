# trace-pi

trace-pi characterises ASAP7 standard cells from their corner's nominal supply down towards where they
stop switching, and writes Liberty that OpenSTA and Yosys read. Every number in its tables comes from its
own ngspice runs of the kit's transistor netlists (`$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp`
with the BSIM-CMG models); from the kit's shipped Liberty it reads only units, thresholds, derate and
the index grids. It is written for the maintainer of an open kit who must say whether ASAP7's timing
still holds below nominal supply.

The design is in the architecture document the project was founded on; its review and where each finding
stands is in [docs/design-review.md](docs/design-review.md). What is not yet built or met is listed, one
row each, in [signoff/pending](signoff/pending).

## The two commands

On a fresh machine of this kind (ngspice 45, OpenSTA, Yosys, the ASAP7 kit in `$PDK_ROOT` and
OpenROAD-flow-scripts in `$FLOW_HOME`), each of these does all of its own set-up: a virtual environment in
`.venv` with the package, numpy, matplotlib and pytest from PyPI.

    make sample     # the main job on its embedded default: CI's fixed sample, characterised and merged
    make test       # the tests

The sample (the Makefile's `sample` target) is five of the six study cells (MAJIxp5, AOI22xp5,
OAI21xp33, XNOR2xp5, BUFx4: `cells/ci_study.txt`; FAx1 is judged in the whole sweeps only) in flavour R
at TT 0.70 V; BUFx4 also at 0.45 V; BUFx4 in flavours L and SL at
0.70 V and 0.65 V, in R at FF (0.77 V, 0 C) and SS (0.63 V, 100 C) nominal, and in R with 40-80 slew
thresholds at 0.70 V and 0.65 V. It is cut to what CI can pay for on two cores within 60 minutes
(`signoff/tracepi.toml` says what it covers, reports/ci.md what each phase took). It writes one Liberty file per cell,
flavour, corner, supply and threshold set under `build/lib/cells/`, and the merged libraries
`build/lib/tracepi_<flavour>_<corner>_<supply>_<thresholds>.lib`. Then (the Makefile's `mapping-sample`)
the eleven mapping cells of `cells/mapping.txt` in R at TT 0.70 V and 0.55 V, in `build/mapping` (a build
folder of their own that shares the cache), the 8-bit Kogge-Stone adder `tests/cases/ks8.v` mapped onto
them, placed and timed at both steps, and a read of every library written by OpenSTA with no warning.

## Commands

    tracepi sweep --flavour R,L,SL --corner TT --cells cells/scaling.txt --vdd-step 50m [--vdd-min V] [--thresholds 40-80] [--jobs N]
    tracepi minvdd --flavour SL [--corner TT] [--cells cells/scaling.txt]
    tracepi merge [--build build]          # what `make lib` runs
    tracepi paths --design tests/cases/ks8.v --vdd-drop 150m [--vdd-step 50m] [--build build/mapping] [--report FILE] [--jobs N] [--no-ngspice]
    tracepi chain --cell NAND3xp33 --stages 10 [--thresholds kit,30-70,40-80,50-90,40-90,45-95] [--driver ramp,inverter] [--vdd-step 50m] [--vdd-min V]
    make paths                             # the mapping cells at every 50 mV step to 0.55 V, the adder timed, reports/paths.md
    make sweep                             # the whole sweep: six cells, R, L and SL, TT, 50 mV steps to each floor
    make rc                                # the wire RC checked three ways on the adder's nets, reports/rc.md
    make ffss                              # the six cells in R, L and SL at FF and SS nominal (signoff/study_ffss.toml)
    signoff run signoff/study_scaling_R.toml -D build=FOLDER
                                           # the whole sweep's R libraries judged (and _L, _SL,
                                           # study_t4080.toml); not in CI
    make bench                             # the looping session against one ngspice process per point
    make signoff                           # signoff run on every configuration of the sample
    python -m tracepi.report ...           # the short report of the sample's runs (reports/first-cells.md)
    python -m tracepi.study --run RID [--other RID2 ...] [--signoff build/signoff/NAME] [--plots build/plots]
                                           # the study's figures, floors and error histograms of a run,
                                           # and other runs of its sweep (such as those that filled its cache)

A sweep characterises each listed cell at every step from the corner's nominal supply (read from the
kit's header) down to `--vdd-min`, or without it down to each cell's floor: the first step at which its
DC truth table is off (an output not within 10% of its rail), an output never completes its edge, or the
driver's inverter pair does not switch (the pin's DC level lies more than 1% of VDD from its rail, so its edge
never completes). The driver run holds each input level for 200 ps and doubles that hold, at most 16 times
(13.1 us), while the pin's edge is still under way. An output completes its edge when it crosses both slew thresholds
and comes within 2% of VDD of its own DC level in the state after the edge, from the truth-table run at
that step: near the floor that level lies off the rail (XNOR2xp5_SL at TT 0.10 V holds its output at
2.8% of VDD), and it is still a working output. That step is reported with its reason and not written; no step
below it is run. It shows points done of points planned and ends with a one-screen summary: what was
written, what was left out and why, what failed. A point that ngspice cannot solve or that cannot be
measured is a tool failure, and so is an edge still under way when its counted doublings of the window run
out: the command names it, goes on, and exits non-zero; a tool failure never sets a floor.

How each number is made: the two-inverter driver waveform (one edge of the pair, rising and falling,
stretched in time to each slew of the table, and written as named `normalized_driver_waveform`s), deck
templates in `tracepi/decks/` looping over points in one ngspice session, each edge of a point a transient
of its own that starts from the operating point of the state before the edge (so every internal node of
the cell has settled, as behind an input that has been steady; where ngspice finds no operating point, as
for FAx1_R with every input high, from that state's DC solution at the truth deck's tolerances, held as
initial conditions), measurement in `tracepi/measure.py`, delay entries the slowest side state's delay and transition entries the slowest transition (non-unate pin
pairs split by sense under `when`), grid refinement at the centre of each grid cell
(`tracepi/refine.py`), and the unseen-point gate: fixed-seed off-grid points simulated directly, each
within 5% or 2 ps of the table's interpolation, or the cell is left out at that step. The gate's direct
runs use that waveform. A slow edge from a real loaded inverter is straighter through its middle, and
single arcs driven that way miss the 5% bound against these tables.

Each input pin carries its `capacitance`, `rise_capacitance` and `fall_capacitance`: the charge drawn
from the input's source over its swing, divided by the swing. The first timing group of each input pin
also carries its receiver model, in Liberty's `receiver_capacitance1_rise`, `_fall` and
`receiver_capacitance2_rise`, `_fall` tables over the input slew and the load on the arc's output, from
ngspice runs under the arc's first side state. C1 is the charge up to the input's delay-threshold
crossing over the swing up to it, and C2 the charge from there to the end of the input's slew over that
swing. A receiving gate draws little charge before its own output starts to move and much while it moves
(the Miller charge of its gate-drain capacitance), and less of it falls inside the slew when its output
is heavily loaded, so one capacitance cannot give both the delay and the slew of the net that drives it.

`tracepi paths` times one design at each step from nominal down to nominal minus `--vdd-drop`. The library
of each step holds the cells of `cells/mapping.txt` that are written at every step of that range (the
others are listed and not mapped onto). Yosys maps the design once, onto the nominal step's library
(`synth -flatten -noabc`, then ABC with a script that maps without restructuring, so that the adder keeps
its prefix tree), and proves the mapped netlist equal to the RTL with the kit's Verilog models of the
cells. OpenROAD places that netlist on the ASAP7 platform and writes the SPEF of its wire RC. The same
netlist and SPEF are timed by OpenSTA at every step with that step's library, because the question is
how one design slows down as its supply drops. At each step OpenSTA uses a virtual clock, writes SDF,
reports the worst paths stage by stage with `report_dcalc` of every stage, and reads the library,
netlist, SPEF and SDF back with no warning. Each used cell must have at every step the timing groups it
has at nominal, keyed by `related_pin`, pin, `timing_sense` and `when`. A cell or timing group that
differs from nominal at a step, or an output without its timed path, fails the command, naming them.
It prints the worst paths per step with the slowdown against nominal.

Then, unless `--no-ngspice` is given, it rebuilds the worst paths in ngspice (architecture, section 13,
items 4 to 6). At each step OpenSTA reports its 40 worst paths to each endpoint and edge; the first that
has a sensitising pair of input vectors (only the launching input moves, every side input of every path
cell holds one value, hazard-free under a three-valued simulation of the mapped netlist, searched
exhaustively up to 20 inputs) is taken, false paths are reported with their reason, and of its pairs the
one whose side inputs hold each stage's winning side state, else the slowest of up to four in ngspice.
The deck is the whole mapped netlist from the kit's netlists with every net's RC tree from the SPEF,
the other inputs at the pair's levels, the launching input driven by the library's driver waveform at
OpenSTA's input slew, one supply a path cell (`tracepi/decks/path.sp`), started from each net's logic
level and launched once every net has settled within 1 mV; one session a path and pair runs every step.
Per stage it gives delay, slew and energy per operation three ways (ngspice, OpenSTA's `report_dcalc`
with the other inputs held, trace-pi's own pi and Ceff); per path delay three ways, energy, EDP and their
ratios to nominal, and a PNG of delay and EDP against the supply under the run's folder. The gate:
OpenSTA's delay with every other input held (`set_case_analysis`, and the arcs from the steady side
inputs disabled) within 10% of ngspice on every path; a miss fails the command. On the adder at 0.70 V
and 0.55 V (reports/paths.md, run paths-20261221T151714Z-3eaba48e) trace-pi's own stages lie within
-3.3% to +4.1% of ngspice on all 36 paths and OpenSTA misses 10% on 5 of them; CI runs `tracepi paths`
with `--no-ngspice` (`signoff/pending`, plan:paths).

`make rc` (`python -m tracepi.rc.check`) times a fixed list of the adder's nets (the highest fan-out,
the longest, one on each worst path) at 0.70 V and 0.55 V, and the project's three test trees at both
steps (`tests/cases`: an INVx1 driving a resistive tree, a BUFx4 driving a long line of two branches,
a NAND2xp33 driving five sinks), three ways. trace-pi reads the SPEF, reduces each RC tree to its pi
by the first three moments of its admittance, finds the effective capacitance whose charge up to the
delay threshold matches the pi's, and reads the driver's delay from the tables there. The driver pin's
slew comes from a Thevenin driver fitted to the tables at Ceff (a ramp behind one resistance up to the
delay threshold and another after it) driving the pi, with the receiving pins at their receiver models'
C1 and then C2. Each sink adds the Elmore delay and the PERI slew. OpenSTA gives `report_dcalc` on the
same SPEF and library, and ngspice runs the net rebuilt from the kit's netlists. trace-pi's figures
must lie within 5% or 2 ps of ngspice at the driver and at every sink, and so must each sink's increment
of delay and slew over the driver pin; CI fails otherwise. Two of the test trees miss (the buffer line
and the NAND tree): their misses stand in `signoff/pending` as `plan:rc:trees:KEY`, the check prints
them as LISTED, and it fails if a listed tree stops missing. OpenSTA's misses are listed in
`signoff/pending` (it loads each receiving pin with one capacitance). The report also holds OpenSTA
against ngspice with each receiving cell replaced by its pin capacitance, which separates OpenSTA's own
pi and Ceff from its one capacitance a pin.

Beside them, reported and not gated (`plan:rc:response`), stands the tree's own response to the driving
cell as a current source. The sweep keeps, beside each cell's Liberty file, the times at which its
output crosses each 2% of its swing at every slew and load of the tables (`CELL.waves.json`, named with
its digest in the run's manifest): a family of edges into lumped loads, as Liberty's CCS output current
tables hold them. At each time the current the family gives at the driver pin's voltage drives the
whole RC tree, whose nodal equations are integrated with the trapezoidal rule (`tracepi/rc/current.py`,
`tracepi/rc/response.py`), the step halved until no delay or slew moves by 0.1%. With each receiving pin
at its Liberty capacitance it agrees with ngspice run on the same load, the receiving cells replaced by
those capacitances, at all but one of 440 comparisons; with the receiving pins switching from C1 to C2
at their delay threshold it misses ngspice on the real receivers at 21 of 440 (reports/rc.md). A net of
more than 300 nodes is refused: no reduction of a larger tree is built.

`tracepi chain` repeats the experiment of *Asymmetric Slew Logic Threshold Method on Near Threshold
Region* (sections 4 and 5) at every step from nominal down to `--vdd-min` or the chain's floor. The whole
chain of `--stages` copies of the cell, each driving the next through its first input with the side
inputs at the values that let it switch, is the reference in one ngspice deck. Stage by stage, each
stage alone is driven by a linear ramp or by the inverter-shaped edge of the dense driver run, scaled so
that its slew under the threshold set equals the slew the stage before it gave; the report gives stage
delay, stage slew and path delay errors against the whole chain for each threshold set, driver model,
edge and step, with the study's ranking beside ours. Beyond the study, the cell is characterised with
the kit's thresholds and with 40-80 at each step (the cache serves the chain's own sweeps) and OpenSTA
times the same chain on each library against the whole chain. reports/chain.md holds NAND3xp33 with 10
stages and every set, model and step down to 0.10 V (run `chain-20261221T210743Z-04cf3148`); at 0.05 V the
driver pin's DC level lies 12% of VDD off its rail, so the pair does not switch there, as no study cell works
there (reports/minvdd.md). The dense edge is measured between the pin's own DC levels. CI runs a
short chain (3 stages, kit and 40-80, both models, 0.70 V and 0.45 V) and checks that its figures are
written. The experiment's errors are results, not gates.

## Sign-off

trace-pi needs the machine's `signoff` command: `signoff run signoff/<config>.toml` re-simulates the
written libraries (logic, Liberty reading by OpenSTA and Yosys, arcs against fresh ngspice runs, the kit
median at nominal) and runs the planted faults; its last line is the verdict. Only `SIGNOFF PASS` is
signed off. CI (`.ci/run`) runs it whole on every configuration of the sample it has just built, prints
`signoff/pending`, and fails if that list holds an accuracy gate.

## What was measured

See [reports/first-cells.md](reports/first-cells.md) (the sample, generated from named runs),
[reports/scaling.md](reports/scaling.md) (the whole sweep at TT: R, L and SL to each floor, with signoff's
errors), `lib/samples/` (a few of the written files, among them BUFx4 and MAJIxp5 in L
near their floor),
[reports/corners.md](reports/corners.md) (the six cells in R, L and SL at FF and SS nominal),
[reports/t4080.md](reports/t4080.md) (the six cells in R with 40-80 slew thresholds at 0.70 V and 0.65 V,
and their histograms),
[reports/timestep.md](reports/timestep.md) (the transient's time step), [reports/minvdd.md](reports/minvdd.md)
(the lowest working step of the study cells in R, L and SL), [reports/paths.md](reports/paths.md)
(the adder timed at each step), [reports/rc.md](reports/rc.md) (the wire RC checked three ways),
[reports/chain.md](reports/chain.md) (the chain experiment on NAND3xp33),
[reports/bench.md](reports/bench.md) and [reports/ci.md](reports/ci.md) (each phase of a two-core CI run).

## Packages

Python 3.11 with numpy and matplotlib (the study's plots); pytest for the tests; all installed from PyPI
into `.venv` by the Makefile. The
tools (ngspice, OpenSTA, OpenROAD, Yosys, signoff) and the kit come with this machine kind; `.ci/run` checks that
they are there and installs the few Debian packages it uses (make, coreutils' stdbuf, time) when missing.
