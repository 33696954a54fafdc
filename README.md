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
`.venv` with the package and its test runner from PyPI.

    make sample     # the main job on its embedded default: BUFx4, AOI22xp5, XNOR2xp5 (R, TT) at 0.70 V and 0.45 V
    make test       # the tests

`make sample` writes one Liberty file per cell, flavour, corner, supply and threshold set under
`build/lib/cells/`, and the merged libraries `build/lib/tracepi_R_TT_0p70_kit.lib` and
`build/lib/tracepi_R_TT_0p45_kit.lib`.

## Commands

    tracepi sweep --flavour R --corner TT --cells cells/first.txt --vdd-step 50m --vdd-min 0.45 [--jobs N] [--thresholds 40-80]
    tracepi merge [--build build]          # what `make lib` runs
    make bench                             # the looping session against one ngspice process per point
    python -m tracepi.report ...           # the short report of a run (reports/)

A sweep characterises each listed cell at every step from the corner's nominal supply (read from the
kit's header) down to `--vdd-min`, shows points done of points planned, and ends with a one-screen summary:
what was written, what was left out and why, what failed. A point that ngspice cannot solve or that cannot
be measured fails its cell at that step; the command goes on, names every failure and exits non-zero.

## Sign-off

trace-pi needs the machine's `signoff` command: `signoff run signoff/tracepi.toml` re-simulates the written
libraries (logic, Liberty reading by OpenSTA and Yosys, arcs against fresh ngspice runs, the kit median)
and its last line is the verdict. Only `SIGNOFF PASS` is signed off. CI (`.ci/run`) runs it whole on the
sample it has just built, prints `signoff/pending`, and fails if that list holds an accuracy gate.

## What was measured

See [reports/first-cells.md](reports/first-cells.md) (generated from a named run) and
[reports/bench.md](reports/bench.md).

## Packages

Python 3.11 with numpy; pytest for the tests; both installed from PyPI into `.venv` by the Makefile. The
tools (ngspice, OpenSTA, Yosys, signoff) and the kit come with this machine kind; `.ci/run` checks that
they are there and installs the few Debian packages it uses (make, coreutils' stdbuf, time) when missing.
