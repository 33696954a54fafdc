# Design review: where each finding stands

The project's own table of the findings of the design review (first round, DR1 to DR11), of the cases
from the second review of the plan (issue "Cases from a second review of the plan", cases 1 to 5) and of
the two reviews of the landed code: for each, the test or run that covers it now, or the part of the
work that will. "Open" means not built yet;
each open part also stands as a row of `signoff/pending`.

## First round

| id | finding | where it stands |
|---|---|---|
| DR1 | threshold set in no name; run-ids collide; stale cells merged | Built. The threshold set (`kit`, `t4080`) is in every folder, library and corner name (`tracepi/liberty/write.py`, `tracepi/sweep.py`, `signoff/tracepi.toml`); a run-id is the command, UTC second and a hash of the options and the clock (`sweep.run_id`); a run writes into its own folder and publishes with a manifest on completion; `tracepi merge` refuses differing headers. Tests: `tests/test_merge.py`. |
| DR2 | one driver waveform in Liberty, two in the decks | Built. Two named `normalized_driver_waveform`s (`tracepi_driver:rise`, `tracepi_driver:fall`), named on every input pin by `driver_waveform_rise`/`_fall`; the decks use the very numbers written (rounded to five digits in `Shape.times`). Signoff's arcs check passed on all six sample libraries with them (see reports/first-cells.md). |
| DR3 | planted fault 3 cannot fail as stated | Built: the patch `tests/faults/swapped_4080_slew.patch` (its first lines say it is a deliberate test bug) and the `[[fault]]` entry in `signoff/tracepi.toml`, whose command runs the project's measurement test on a hand-computed rising 40-80 edge (`tests/test_measure.py::test_rising_slew_4080`) and must print its failure; signoff's faults check passes it. A failed point fails its arc, not the build. The CI sample holds a `t4080` library one step below nominal (`signoff/tracepi_t4080.toml`). |
| DR4 | a cell or arc left out below nominal breaks `paths` | Built for the first half of `paths`. The mapping library of each step holds only the cells of `cells/mapping.txt` written at every step of the range, and the others are listed (`paths.library.usable_cells`, `tests/test_mapping_library.py`). At each step every mapped cell, each of its timing groups keyed by `related_pin`, pin, `timing_sense` and `when` as at nominal, and every stage's arc must be in that step's library, and every output of the design must have its timed path, or the command fails naming the cell, arc and step (`paths.run.check_groups`, `check_stages`, `check_endpoints`, `tests/test_paths_run.py`). The ngspice half of `paths` is open (pending `plan:paths`). |
| DR5 | CharLib cannot load the ASAP7 devices | Open: `peer` is not built (pending `plan:peer`). |
| DR6 | the floor only asks for a 50% crossing; logic only at nominal | Built: the DC truth table runs at every step with the 10%-of-rail rule (`arcs.truth_table`); a step whose table differs from nominal's, or at which every failed point is an output that never completed its edge within the counted doublings of its window (it must cross both slew thresholds and come within 2% of VDD of its own DC level at that step and state), or at which the driver's inverter pair never completes its edge, is the cell's floor: reported with its reason and not written, and no step below it is characterised (`sweep.classify`, `sweep.working_steps`, `sweep.note_floor`, `tests/test_floor.py`). Any other failed point is a tool failure: the command names it and exits non-zero. `tracepi minvdd` bisects over the steps with the same rules (`tests/test_minvdd.py`); it has been run on the six study cells in R, L and SL (reports/minvdd.md, runs named there). |
| DR7 | CI cannot pay for every library | Built: CI characterises a fixed sample (the Makefile's `sample` target); `tests/test_ci_budget.py` reads that target, counts its points per cell from the kit's Verilog truth tables and the grid, measures the time a point per cell, and holds the product under 40 minutes on 2 workers. Its estimate was 44.2 minutes for the sample as cut for two cores, where a two-core CI run spent 34.8 minutes of ngspice on two workers and 47.1 minutes in all (reports/ci.md). With FAx1 out of CI's sample (`cells/ci_study.txt`; it is judged in the whole sweeps) the estimate is 25.0 minutes and the test passes. The looping session is measured in reports/bench.md. |
| DR8 | the in-session loop keeps every transient | Built: `save` of the input, output and VDD current only, `destroy all` after each point (`tracepi/decks/arc.point.sp`); the peak memory of a 100-point job is bounded by `tests/test_budgets.py`. |
| DR9 | when-less non-unate arcs break the path bound | Built: non-unate pin pairs are split into `positive_unate` and `negative_unate` arcs under `when`/`sdf_cond`, each the slowest of its own states (`arcs.derive_arcs`, tested on XNOR2 and a full adder in `tests/test_arcs.py`); XNOR2xp5 signed off at both steps. |
| DR10 | FAx1 has almost no room for added grid points | Built: the per-cell `lu_table_template` carries the index (no index lines per table); `refine.py` checks the centre of each grid cell of a band (the first two load intervals and the last two slew intervals, where our runs found misses) under every side state, and adds the middle of both intervals of each cell that misses by more than half the bound, worst first, as far as the point budget allows; the budget comes from the size of the cell's file as it would be written now (`sweep.payload`, `liberty.write.library_text`); a cell whose centre still misses by more than the bound once the budget is spent is left out at that step (`tests/test_refine.py`). A file of 50 KB or more is left out (`sweep.MAX_BYTES`, `tests/test_liberty_files.py`). FAx1's file is 43 KB on the kit's 7x7 grid at 0.70 V; its first refinement runs spent the budget on a false miss, see the note below. |
| DR11 | five digits cannot hold 1 pW; FF and SS are not at 0.7 V | Partly built. Leakage is written in pW with two decimals from DC runs at ngspice's default tolerances (`jobs.DC_OPTIONS`, reltol 1e-3, abstol 1e-12 and gmin 1e-12), because the architecture's reltol 1e-7 and abstol 1e-15 fail on AOI22xp5 at 0.45 V and on FAx1 at 0.70 V in ngspice 45. We ran `jobs.dc_job` on every vector of the six study cells (R, TT, 0.70 V) and of BUFx4 (SS, 0.63 V, 100 C) once with these options and once with abstol 1e-15, and no leakage moved by more than 0.13 pW (MAJIxp5), or 0.18 pW (FAx1) with gmin 1e-15 instead, well inside the 1 pW bound that `tests/test_second_sim.py` holds at one point. Each corner's supply and temperature come from its own header (`tests/test_header.py`), and the FF and SS sweeps beyond the CI sample are open (pending `plan:corners:FF`, `plan:corners:SS`). |
| DR12 | sensitisation accepted a side input that moves, and the vector rule preferred it | Built: every side input of every path cell holds one value in both vectors and is not X between them, or the path is false (`sensitise.conditions`); tests in `tests/test_sensitise.py`. A path with no such pair is passed over for the next; simulating it with its side inputs' driving cones is not built (`plan:paths`). |
| DR13 | OpenSTA's worst path holds pessimism that one vector lacks | Built and measured. Each sensitised path is timed again with `set_case_analysis` on every other input, and, because OpenSTA 3.1.0 still keeps at each pin the slew of the arcs from a constant pin, with the arcs from the side inputs the pair holds steady disabled (`tracepi/paths/case.tcl`; tests `tests/test_sta_paths.py::test_case_analysis_alone_keeps_the_slew_of_arcs_from_a_constant_pin` and `::test_the_steady_side_inputs_disabled_give_each_path_pin_its_own_arcs_slew`). The unconstrained delay is reported beside it. The 10% gate misses on 5 of 36 paths (run paths-20261221T151714Z-3eaba48e, `plan:paths`). |
| DR14 | CI's paths could ask for steps CI never characterises | Built: `--vdd-step 150m` in CI times 0.70 V and 0.55 V only; CI's `tracepi paths` runs with `--no-ngspice` (`plan:paths` says why). |
| DR15 | the chain's inverter-shaped driver from Liberty's 17 points lacks a 45% point and cuts its tail | Built. `tracepi chain` drives each stage alone with the pin's edge of the dense driver run at that step, kept at every whole percent of its swing between the pin's own DC levels and at 0.2%, 0.5%, 99.5% and 99.8% (`tracepi/chain_drive.py`), scaled so that its slew under the threshold set equals the stage before's. Test: `tests/test_chain.py::test_dense_edge_keeps_a_single_pole_tail` (a single-pole tail keeps t(0.95) = 3.00 tau within its points, and fails with the 17 Liberty levels). Run: `chain-20261221T210743Z-04cf3148` (reports/chain.md). |

## Second review (cases 1 to 5)

| case | finding | where it stands |
|---|---|---|
| 1 | section 11 allows one wider bound for a class of arcs | Fixed in the implementation: the unseen-point gate holds every written table to 5% or 2 ps (`sweep.gate_error`, `tests/test_gate.py` just inside and just past each limit) and there is no setting that widens it; a table that misses is left out with its cell at that step and listed with its measured error. The signoff configuration sets no `wider`. |
| 2 | OpenSTA's worst adder paths can be false | Built. `tracepi/paths/sensitise.py` decides each path exhaustively by a bit-parallel three-valued simulation of the mapped netlist (up to 20 inputs; more is refused, no SAT solver being built), reports a false path with its reason and takes the next of OpenSTA's 40 worst paths to that endpoint and edge (`pathcheck.select`); a search past its counted limit fails. On ks8 (run paths-20261221T041151Z-4a07c014) the worst path b[2] to sum[7] is false (side input `_122_/B` moves) and sum[5] rising finds its first pair at OpenSTA's 11th path. Tests: `tests/test_sensitise.py` (reconvergent fanout false and the next path taken, a pair confirmed by a second logic simulation, a moving side input refused, the limit just inside and past, 21 inputs refused), `tests/test_pathcheck.py`. |
| 3 | the path check compares worst-side-state STA with an arbitrary vector | Built. The pair whose steady side inputs hold the side state that won each stage's table entry (`winners` of the sweep's run record, at the grid point nearest the stage's input slew and load: `tracepi/paths/winners.py`) is taken; with none, up to four candidates ranked by the stages they match are simulated and the slowest kept (`sensitise.choose`, `pathcheck.keep_slowest`). Tests: `tests/test_winners.py` (the nearest entry on a tie and past both ends, a missing cell, arc or entry), `tests/test_sensitise.py` (a full match over fewer), `tests/test_pathcheck.py` (the slowest candidate in both orders, a candidate without its run). |
| 4 | a later sweep of other cells silently drops earlier cells from the merged library | Fixed: every manifest lists each attempted cell as written or left out; `tracepi merge` takes each cell's newest record across complete manifests and leaves it out only if that record is a failure. Kept as `tests/test_merge.py` (later run of other cells; newer left-out record in either order; incomplete manifest; differing headers). |
| 5 | FF and SS below nominal are put off | Not built yet; kept as pending rows `plan:corners:FF` and `plan:corners:SS`, each from its corner's nominal to its floor. |

## Repairs from the first review of the code

The findings of the first review of the landed code, each with the test that fails on the code before the
repair, or the run that settled it.

| finding | where it stands |
|---|---|
| the cache key missed inputs of the measurement | Fixed. The key holds the whole job but its build folder, and the code of `jobs.py`, `measure.py`, `driver.py`, `spice.py` and `kit.py` (`jobs._session`). Tests: `tests/test_jobs_cache.py` (a change of each input is a miss; the static power times 100 reruns the arc and moves its energy). |
| a tool or measurement failure could set a floor | Fixed. Only an output that never completes its edge after its input did carries `no_switch` and can end a cell's sweep; an input that never moves, a non-positive slew, a driver edge that is not monotonic and a transient stopped short are tool failures; a negative delay is measured and written (`measure.delay`). Tests: `tests/test_jobs_failures.py`, `tests/test_floor.py`. |
| merge did not compare the driver waveforms | Fixed. The driver template and both waveforms belong to the compared header (`liberty/merge.py`), and the sweep writes them on the grid before refinement, so that every cell of a step carries the same block. Test: `tests/test_merge.py` refuses two runs whose waveforms differ, in both orders. |
| refinement spent its budget by picoseconds | Fixed. Misses are ranked by their share of the bound (`refine.Miss`, `refine.plan`). Tests: `tests/test_refine.py` (3 ps against 2 ps goes before 4 ps against 10 ps, in both orders). FAx1_ASAP7_75t_R at TT 0.40 V is now written, worst unseen error 2.31%, and a one-off signoff probe passed it (run sweep-20261220T022847Z-3f4d6155, made before the time-step change below). |
| FAx1 at FF was left out for a reason that is not true | Fixed. A failed stepping that a later stepping completes, followed by the solution, is a converged operating point (`spice.parse_output`); the operating points before FAx1's SN transients at FF need true gmin stepping the same way. Tests: `tests/test_spice.py`, `tests/test_jobs_dc.py` (the A=B=CI=1 vector on the kit netlist). FAx1_ASAP7_75t_R at FF nominal is written (run sweep-20261220T024303Z-2462126f, made before the time-step change below) and a one-off signoff probe passed it. |
| a silent default and a crash | Fixed. A missing pin capacitance fails naming the pin (`sweep.payload`); an input with no arc leaves the cell out with its reason (`sweep.derive_function`); a garbled waveform file fails its point naming the file. Tests: `tests/test_sweep_rules.py`, `tests/test_jobs_failures.py`. |
| the histogram took the nearest value | Fixed. signoff's arcs items carry no field naming the arc, so `study.signoff_errors` reads the arc, `when`, sense and edge from the item's name and refuses an item it cannot pair; an item whose ngspice value is a span (several side states or crossings) is reported apart, never matched to its nearer end. Tests: `tests/test_study.py`. |
| the time step inflated transitions at large slew into a small load | Fixed at its cause. ngspice's default chgtol (1e-14 C) is far above the charge of a fF load, so its truncation-error control never acted on the output edge, and a fast output under a slow input was stepped at the input's pace: the first time-step study (run timestep-20261220T023643Z) found transitions up to 35% high (XNOR2xp5 at 0.45 V, 733.81 ps into 0.36 fF). The transient decks now run with chgtol 1e-18 and trtol 0.1 (`jobs.TRTOL`, `jobs.CHGTOL`) at the old largest step. The second study (`tracepi/timestep.py`, run timestep-20261220T034603Z, reports/timestep.md) halved that step at the grid corners of every arc of the six study cells: every delay and transition of the 390 points moved by 0.1% or less, and against a run at the expected output over 256, 389 of 390 were within 0.1% (BUFx4 at 0.70 V, 5 ps into 2.88 fF: rise_transition +0.106%). Power figures still move at some points, by at most 1.28 aJ (pending `plan:timestep:power`). A point costs about 2.8 times the ngspice time it did, which puts the CI sample past its 2-core budget (pending `plan:ci:budget`). |
| refinement's size estimate could overshoot the budget | Fixed. The plan still sizes its budget from the mean bytes of a table row, and the refined tables are then written as they would be (`sweep.written_size`, with the real library name and run id); a file past 50 KB keeps the largest part of its split that fits (`refine.trim`: the plan again with one index point fewer at a time, each a part of the one before, so every point of it has been run), and is left out only when every part that fits leaves a grid cell that misses by the whole bound unsplit (`sweep.fit_refinement`). Before, FAx1_ASAP7_75t_R and _L at SS 0.63 V were left out at 51275 and 51302 bytes (run sweep-20261220T091148Z-f7bb1d9c, when every arc carried a receiver model). Tests: `tests/test_refine.py` (a split that fits is kept, the least share dropped first in either order, each limit just inside and just past, none when nothing that fits splits a cell past the bound), `tests/test_sweep_rules.py` (a step's grid trimmed, and one left out). A run's record does not keep whether it met the case. |
| a library near a cell's floor passed its size budget | Fixed. At TT 0.15 V FAx1_ASAP7_75t_R's times pass 1e5 ps, which five significant digits wrote as `1.8491e+05`, four bytes more than `184910`; its file came to 53229 bytes and was left out (run sweep-20261220T125810Z-cbab70cd). Numbers of 1e5 or more are now written whole, the same value (`units.sig5`); no value, grid point or cache key changes. Test: `tests/test_units.py` (just below and just past 1e5, negative, small numbers keep their exponent). |
| a singular matrix before ngspice's stepping ladder failed the point | Fixed. AOI22xp5_ASAP7_75t_R at TT 0.30 V, B1 to Y with A1=A2=0 and B2=1: the operating point's direct iteration meets a singular matrix, both gmin steppings fail and source stepping completes, then the transient runs; the parser took the first line for a failure, so the step was left out as a tool failure in runs sweep-20261220T042407Z-8aed21b9 and sweep-20261220T125810Z-cbab70cd. It is now held as the failure that starts the ladder and rescued when a stepping completes and the solution follows (`spice.parse_output`); the 25-point session of that run parses with no failed point. Tests: `tests/test_spice.py` (the printed sequence, and the same with the ladder failing or no solution). The whole R sweep run sweep-20261221T194200Z-20c608ff writes the step and signoff passes it. |
| the pickers and limits had no tests | Fixed: `tests/test_sweep_rules.py` (assemble, the direct values, the gate's worst, the last working step, the summary, the library floor, the file budget, ports against pins, headers, a truth table unlike nominal's), `tests/test_refine.py`, `tests/test_jobs_failures.py` (`SETTLE`, the pin-capacitance settling test, `HOLD_DOUBLINGS`, `STEP_QUARTERINGS`, `driver.MAX_DOUBLINGS`, a transient stopped short, the energy window), `tests/test_cli.py` (the bounds of every option). |
| what a user meets first | Fixed in `tracepi/cli.py`, `tracepi/pool.py` and `units.lowest_step`: every usage error exits 2 with one line, `--vdd-min` must be above 0 V, a sweep without `--vdd-min` goes down to each floor, every option has help with its real default, minvdd's default cell list ships with the package, Ctrl-C leaves within a second with exit 130 and says what the cache holds, and the workers and their ngspice die with a killed sweep. Tests: `tests/test_cli.py`, `tests/test_pool.py`, `tests/test_units.py`. The summary names the build folder it was given; a run folder is made only when a run writes; `tracepi.study` on an unfinished run is one line. Publishing copies each file by rename and writes a manifest with each file's SHA-256 last; merge writes by rename and refuses a file that differs from its manifest (`tests/test_publish.py`). |
| the sweep's structure | Rebuilt as one function a phase (`sweep.run_truth`, `derive_function`, `run_driver`, `run_arcs`, `run_refinement`, `run_gate`, `write_steps`) over one `Step` record per flavour, cell, corner, supply and threshold set, whose status is explicit (planned, written, left out, floor, tool failure); the first phase that ends a step decides. The bound is defined once (`tracepi/accuracy.py`); `minvdd` plans its point with the sweep's own job specs. The CI sample rebuilt after the change (make sample into a fresh build folder, runs sweep-20261220T025105Z-a70c9d88 to sweep-20261220T025532Z-9c10ebdc) gave the same tables in all 22 files as the sample of the code before it; only the driver block of the refined cells changed (the grid before refinement), and signoff passed all five configurations. |
| text that was not true | Fixed: DR11 above, the truth deck's comment, the fault patch's opening lines, and the citations of the second review's cases. |

## Repairs from the second review of the code

The findings of the second review of the landed code (issue "Repairs from the second review"), each with
the test that fails on the code before the repair, or the run that settled it.

| finding | where it stands |
|---|---|
| Yosys could deadlock with ABC | Fixed. `tracepi/paths/map.tcl` calls ABC through `abc -exe` and the two-line wrapper `tracepi/paths/abc.sh`, so no pipe-driven ABC process is left (strace with `TERM` unset shows `yosys-abc -c` once for the library and `yosys-abc -s -f` a mapping). Tests: `tests/test_mapping.py::test_ks8_maps_whatever_TERM_is` (unset and dumb, hung on the code before), `::test_abc_runs_afresh_for_each_call` and `::test_abc_failure_fails_naming_the_log_line` with `TERM` unset. |
| no tool run had a hang guard | Fixed. `tracepi/tool.py` runs Yosys, OpenSTA, OpenROAD and ngspice in a session of their own and kills the whole group when a generous watchdog expires, failing the step by the tool's name and log (one hour for the flow tools, 600 s and 120 s a point for an ngspice session, over 30 times the slowest session in our reports). No result depends on it, and a session it stopped is not cached. Tests: `tests/test_tool.py` (a stand-in that sleeps with a sleeping child, run directly, as `sta`, `yosys` and `ngspice`, and interrupted, leaving no process). |
| CI on two cores took 71.6 minutes | Fixed by cutting the sample, with no bound, grid or time step changed. The six study cells run at 0.70 V only, the step at or below 0.45 V is BUFx4_R alone, and the mapping cells, each flavour, FF, SS and the 40-80 library stay; `signoff/tracepi.toml` says what the sample covers and why. Two-core runs of `.ci/run` took 47.1 minutes (commit 7da012d, its sample 41.6) and 53.6 minutes (commit ca3865e, with the three test trees and a whole L sweep on the other cores), both green (reports/ci.md). The budget test counts the sample's points as the sweep runs them (the refinement centres a side state, refinement measured in that run), and still estimates 44.2 minutes of ngspice where the run spent 34.8, so it stays an expected failure (pending `plan:ci:budget`). |
| the pi's moments were checked against themselves | Fixed. The tree's moments are computed a second way from its nodal equations (`moments.nodal_admittance`), and `pi.check` holds the recursion from the leaves to them within 1e-6 and the pi within 0.1%. Tests: `tests/test_moments.py` (the ladder's closed form, a fork in closed form, every tree of `tests/cases`), `tests/test_pi.py` (a y2 off by 1.1e-6 fails naming the net and 0.9e-6 passes, and the mutant that halves the r yd1^2 term, in a copy of `moments.py`, is caught), `tests/test_rc_check.py`. |
| PERI on a falling edge used the rising factor | Fixed. `ceff.sink_slew` takes the edge, and a fall goes from the upper to the lower threshold (40-80, driver 30 ps, Elmore 20 ps: 33.05 ps, was 37.19 ps). Tests: `tests/test_ceff.py` (40-80, 10-90 and 20-70 on each edge, and `sink_timing` with different thresholds for each edge). |
| the gate could not see the wire | Built, with two trees listed. `rc.check.compare` gates each sink's increments of delay and slew over the driver pin against ngspice's, to 5% or 2 ps, and three project trees run at 0.70 V and 0.55 V (`rc.check.TREES`: the INVx1 resistive tree, a BUFx4 driving a long line of two branches, a NAND2xp33 driving five sinks); the report says which nets existed before the sink model last changed. Planted fault 4 (`tests/faults/peri_dropped.patch`, sinks at the driver pin's slew) passed all comparisons before and now fails the slew increments of net n_tree. The adder's nets and the resistive tree pass everything; the buffer line misses 27 of 56 comparisons (its driver pin's slew 13% to 34% high, its PERI slew increments up to 8.6 times the bound) and the NAND tree 7 of 88 (Elmore's delay increments up to 3.4 ps short; reports/rc.md, mapping run sweep-20261221T150133Z-5fd5ce5d), and both stand listed (`plan:rc:trees:buffer_line`, `plan:rc:trees:nand_tree`; the check prints them as LISTED and fails if a listed tree stops missing). Tests: `tests/test_rc_check.py` (increments just inside and past both bounds on both sides, a sink that keeps the pin's slew, the listed trees both ways, a listed tree that cannot run or misses nothing, a garbled pending list). |
| the tree's own response to the Thevenin driver (issue "Wire RC, second step") | Built and reported, not gated; the Thevenin source was measured out and replaced in the response by a current source (section "Wire RC, second step" below). `tracepi/rc/response.py` integrates the tree's nodal equations behind any source, halving its step until no figure moves by 0.1% or by a femtosecond (tests: `tests/test_response.py`, a single RC under a step and a ramp, a two-section ladder, the receiver switch against a two-part closed form, a step that does not settle, the settling rule just past both limits in both orders). |
| texts that the code does not do | Fixed. The moments table says that trace-pi loads the tree with `receiver_capacitance1` and OpenSTA with the Liberty pin capacitance, gives each tool's C_total beside its Ceff (OpenSTA's computed from the library, because `report_dcalc` does not print it), and names a clamped Thevenin fit with its note for its net and edge. Tests: `tests/test_rc_check.py` (the rendered table, and a library whose slew is in proportion to the load, clamping the rise fit and not the fall). |
| a settling rule that the DC level cannot meet set the L and SL floors | Fixed. An output settles when it comes within 2% of VDD of its own DC level in the state after the edge, from the truth-table run at that step (`jobs.settle_level`), and "does not switch" is kept for an output that never completes its edge. Tests: `tests/test_jobs_failures.py` (an output ending at its DC level of 2.8% switches, and is refused against the rail; just inside and just past 2% about that level on both sides; an output stopping at 30% under 40-80 thresholds does not switch; a missing DC level is a tool failure). `tracepi minvdd` was run again (runs minvdd-20261220T211248Z-R-TT, minvdd-20261220T211246Z-L-TT and minvdd-20261220T211243Z-SL-TT, reports/minvdd.md): every L and SL cell now works at 0.10 V and its first failing step is 0.05 V, where its DC truth table no longer holds (BUFx4 there by its driver pair); R stayed at 0.15 V, where the driver's window count then ran out (repaired since: the filed issues' table below). The whole L sweep was run again with it (run sweep-20261220T222320Z-3d3f05c3, 50789 points in 6313 s on 6 workers): all six cells are written down to 0.10 V with floors at 0.05 V, signoff/study_scaling_L.toml gave SIGNOFF PASS (arcs 3078 of 3078). reports/scaling.md now holds the later run of the whole sweep. |
| an arc missing at a step was not caught | Fixed. Before any step is timed, `paths.run.check_groups` compares each used cell's timing groups, keyed by `related_pin`, pin, `timing_sense` and `when`, at every step with nominal's, and fails naming the cell, arc and step, both ways. Tests: `tests/test_paths_run.py` (NAND2xp33's A group deleted at 0.65 V, an XNOR2xp5 `when` group deleted from `tests/cases/split_arcs.lib`, a group added, a changed `timing_sense`, an unchanged pair, a garbled or missing library). On the code before, the first case timed with no warning and the chain's worst path moved from 65.91 ps to 22.34 ps. |
| the report said that the design is mapped at each step | Fixed. The report that `paths.run.render` writes, the README and `tracepi paths --help` say that the design is mapped once, onto the nominal step's library, and that one netlist and SPEF are timed at every step. Tests: `tests/test_paths_run.py::test_the_report_says_the_design_is_mapped_once_and_timed_at_every_step`, `tests/test_cli.py::test_paths_help_says_which_sweep_it_needs_and_that_the_design_is_mapped_once`. reports/paths.md was regenerated with the new sentence (paths run paths-20261220T214706Z-160e13b0, figures as before). |
| bad inputs met a traceback or a tool's raw text | Fixed. A build folder under a file or under /proc is refused in one line before any worker starts (sweep and minvdd). `paths` refuses a `--vdd-drop` that reaches 0 V, and a negative supply is named `m0p05`. A design with a flip-flop, a constant or undriven output, or fewer than two gates is refused naming it (`mapping.check_timeable`). An interrupted `paths` speaks of its own logs. The pool removes its workers' run folders when it ends, and so does minvdd for its own process. `tracepi --help` names `$PDK_ROOT` and `$FLOW_HOME` with an example, and `paths --help` names the sweep its libraries need. Tests: `tests/test_bad_inputs.py`, `tests/test_units.py::test_vdd_name_of_either_sign`, `tests/test_pool.py`, `tests/test_cli.py`. A latch still fails with Yosys's own warning, which names it. |
| five real survivors of the mutation draw | Each now has a test that fails on its mutant, applied to a copy of the tree. Tests: `tests/test_measure.py` (a 10/50/90 header read back, and eight distinct thresholds with a derate of 0.5), `tests/test_ceff.py` (slew thresholds of 0 and 1 fail, 1e-6 and 1 - 1e-6 pass), `tests/test_timing.py` (a path block without its slack line or its pins fails as incomplete, pins of two instances of one cell type are not one stage, an SDF annotation total of 0 0 0 fails). |

## Wire RC, second step

The issue "Wire RC, second step" asked for each node's waveform from the tree's own response, and for a
measured decision on the driver (its item 5). What was measured, and where it stands:

| finding | where it stands |
|---|---|
| the driver pin's slew behind the whole tree misses with any Thevenin source | Measured and replaced in the response. Into the buffer line a Thevenin source fitted to the tables at Ceff gives the driver pin's slew +13% to +34% (two resistances; reports/rc.md, mapping run sweep-20261221T150133Z-5fd5ce5d) and gave +22% to +33% with one (on the tables before each edge started from a settled state), so the source and not the span of its fit is the cause. A probe that drove the tree with the family of the cell's own edges into lumped loads (ngspice, the check's input slew) brought the buffer line's driver pin within 9%; taking the current across the loads as i / (1 - v), linear in v, instead of i, brought a lumped load between two of the grid's within 1% of ngspice where i alone was 4% to 8% off, and every node of the three test trees within 4%. The sweep now keeps each point's output edge as its crossing times of each 2% of the swing (`jobs.output_wave`, `sweep.output_waves`, `CELL.waves.json` named with its digest in the run's manifest), and `tracepi/rc/current.py` builds the current source from them: crossing times interpolated linearly between grid slews, a curve's tail past its last share on its last time constant, a curve entering the interpolation only once it has crossed its first share. Tests: `tests/test_current.py` (a load between the grid's behind a step source and a two-section ladder against their closed forms on both edges and two threshold sets, a load twice as large, the interpolation in slew off the grid and past it on a grid whose corners all differ, the interpolation in the share past both ends, the tail, the earliest start and the greater current in both orders, and the files and inputs that must fail), `tests/test_jobs_failures.py` (the crossing times by hand on both edges, a share not reached), `tests/test_sweep_rules.py` (the delay winner's waveform in both orders), `tests/test_publish.py` (the digest in the manifest). |
| a lumped load's own edge was not followed by the current source | Fixed before any figure was reported: a heavy load's curve, whose start was extrapolated from its first two shares, carried no current at the driver pin's early voltages and held the pin back (INVx1 at 0.70 V into its grid loads: delays 13% to 23% long). A curve now enters the interpolation only once it has crossed its first share; the same loads then came within 2% of the written tables' delay and slew. |
| the receivers, not the driver or the wire, are what misses | Open (`plan:rc:response`). On the check's nets (reports/rc.md; paths run paths-20261221T022919Z-e398c52c, mapping run sweep-20261221T021015Z-3c59fbfb) the response with each receiving pin at its Liberty capacitance agrees with ngspice run on that same load at 439 of 440 comparisons, increments included. Against ngspice on the real receiving cells no one receiver load serves: switching from receiver_capacitance1 to receiver_capacitance2 at the pin's delay threshold misses 24 of 440 (among them the adder's nets _028_ and _016_ at 0.55 V rising, by 2.04 ps over the 2 ps bound, where the real receivers load less than their pin capacitance), and the pin capacitance misses the adder's net _057_ falling by 2.7 ps (an XNOR2 receiver that loads it more). The gated figures therefore stay Elmore and PERI on the Thevenin driver, whose misses stand listed for the buffer line and the NAND tree (`plan:rc:trees:*`), and the response is reported beside them. |
| a net too large to integrate whole | Not built: a net of more than 300 nodes is refused naming it (`response.MAX_NODES`); no reduction by moment matching of higher order exists (`plan:rc:response`). |

## Repairs from filed issues

| finding | where it stands |
|---|---|
| the driver's window count set R's floor | Fixed: an unfinished driver edge doubles its hold, 16 times at most, then is a tool failure; the chain's dense edge spans the pin's own DC levels. Tests: `tests/test_driver_low_supply.py`, `tests/test_chain.py`. |
| tables held a just-switched input | Fixed. Each edge of the arc, pin capacitance, literal and net decks starts from the operating point of the state before it, or arc and pin decks from its DC solution. Test: `tests/test_settled_arc.py`. |
| the README hid which waveform the 5% bound holds | Fixed in the README: tables and gate runs use one stretched edge of the inverter pair; single arcs driven by a real loaded inverter miss 5% against them. |

## Notes from the runs

- A glitch before an edge: at small slews and loads, FAx1's SN output first rises to 11% of the supply by
  feedthrough of the input, falls back, then makes its edge. Taking the first crossing of 10% stretched
  the rise transition from about 30 ps to 42 ps at one grid point and not at its neighbour, so the table
  jumped and refinement spent the whole size budget on it. The slew is now measured on the edge itself
  (`measure.slew`: the first threshold at its last crossing before the halfway level, the other at its
  first crossing after; `tests/test_measure.py::test_glitch_before_the_edge_does_not_stretch_the_slew`);
  FAx1 at 0.70 V then needs no refinement and signoff's arcs check passed it (probe run
  sweep-20261219T233630Z-c628b855).
- Transition entries are the slowest transition over the arc's side states, delay entries the slowest
  delay: a transition taken from the delay's winning state jumps where two states' delays cross.
- The kit's micro-ohm resistors: every deck raises extracted resistors under 1 milliohm to 1 milliohm
  (`kit.cell_netlist`); the DC operating points of FAx1 did not converge at all without it, and the VDD
  current of BUFx4 carried 25 pA of rounding (leakage 196.7 pW against 178.9 pW by a second simulation,
  `tests/test_second_sim.py`). Leakage is summed from the VSS side.

- Energy at a hot corner: the supply current at the end of an edge's window still carries the tail of
  the edge (BUFx4 at SS, 100 C: 4.6 uW there against 3.4 nW of leakage), so taking leakage from it
  halved the cell's rise plus fall energy (0.74 fJ against signoff's 1.38 fJ, CI run of commit
  9dd57c1 failed signoff's energy item). Leakage is now each state's static power from the DC runs,
  weighted by the time each state holds in the window (`measure.static_power`); the same item gives
  1.26 fJ against 1.38 fJ. The remaining 9% is the tail of the edge after the window, not counted.
- The wire RC check and the receiving gates: with each receiving pin as its Liberty capacitance (charge
  over the whole swing), trace-pi's and OpenSTA's driver delays matched ngspice with the pins as
  capacitors within 0.1 ps, but ran 8 to 10% above ngspice with the kit's receiving cells (net _034_ at
  0.55 V: 80.46 ps against 72.55 ps, paths run paths-20261220T040816Z-597c08f8). A receiving gate draws
  little charge before its output moves and its Miller charge while it moves, and how much of that falls
  inside the slew depends on its side inputs and on the load on its output (XNOR2xp5 pin B falling: 0.74
  fF with A low and 0.92 fF with A high between its 50% and 90% points, in a probe deck at 0.70 V that
  was not kept). trace-pi now
  writes a receiver model of each input pin in its first timing group (`receiver_capacitance1/2_rise/fall`
  over input slew and output load, under that arc's first side state, measured by `jobs.pincap_point`), and the wire RC check
  loads the net with C1 up to the delay threshold and C2 after it (`rc.check.loaded_net`), with the
  receiving cell in ngspice under that same side state. Tests: `tests/test_jobs_failures.py`
  (C1 and C2 against a hand calculation), `tests/test_receiver_model.py`, `tests/test_rc_check.py`.
- The driver pin's slew on a resistive net: the table's slew at Ceff was 115.4 ps on the resistive tree
  where ngspice gave 161.5 ps, since the far capacitor charges through its resistor after the driver's
  edge. The slew is now that of a Thevenin driver fitted to the tables at Ceff and driving the pi
  (`rc.thevenin`): a ramp behind rd up to the delay threshold and rt after it, whose four parameters
  give the table's delay and slew and their slopes in load. One resistance gave 171.9 ps and 140.6 ps
  (rise, fall) against ngspice's 161.5 and 127.4 (a probe on paths run paths-20261220T075041Z-3f6a055b); two give 168.0 and 133.5 with the receiver models
  (reports/rc.md), the fall 0.96 of the bound. Tests: `tests/test_thevenin.py` (the fit against the
  lumped tables, the pin's waveform against an exact solution of the same circuit).
- OpenSTA and one capacitance a pin: OpenSTA 3.1.0 loads a receiving pin with its `rise_capacitance` or
  `fall_capacitance` alone in every delay calculator it has (the sources of its ccs_ceff and prima
  calculators say so: the receiver's capacitance is taken as constant), so the receiver models do not
  reach its figures. A scratch probe, not kept, rewrote the written pin capacitances of the mapping
  libraries three other ways and reran OpenSTA on the wire RC check's nets (paths run
  paths-20261220T123337Z-09314155, mapping run sweep-20261220T123220Z-ac2029fc): C1 at the receiver
  model's middle slew and load, 37 of 160 OpenSTA comparisons missed; C1 at its lightest load, 37; the
  mean capacitance from the start of the edge to its upper slew threshold, 33; the charge over the whole
  swing, as written, 45. Net _034_ at 0.70 V rising needs less capacitance for its delay and more for its
  slew (with the mean, 65.95 ps against ngspice's 72.29 ps). The written capacitance stays the charge
  over the whole swing (signoff's definition) and the misses stay listed (`plan:rc:opensta`). In the same
  probe, OpenSTA against ngspice with the pins as those capacitors missed 2 of 160 with dmp_ceff_elmore
  (the resistive tree's falling slew at two sinks, 1.17 and 1.06 of the bound) and none with
  dmp_ceff_two_pole; the driver's falling delay on that tree stood at 1.00 of the bound in both.
- The whole sweep at TT (reports/scaling.md) is the one command for R, L and SL, run
  sweep-20261221T204612Z-8ddf2d74 (104280 points run in 6437 s on 6 workers, its R points from the cache
  of the R run sweep-20261221T194200Z-20c608ff, 55806 points in 3721 s on 8 workers): the six cells in
  each flavour written at all 13 steps from 0.70 V to 0.10 V, 234 files, each floor at 0.05 V;
  signoff/study_scaling_R.toml, _L.toml and _SL.toml each gave SIGNOFF PASS on it.
