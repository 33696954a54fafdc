# For trace-pi's developers

- CI is `.ci/run`. Before a stop, it must be green in a fresh clone with a copy of `shared` beside it
  and an empty HOME:

      rm -rf /tmp/ci; mkdir /tmp/ci; git clone -q . /tmp/ci/main; cp -r ../shared /tmp/ci/; cd /tmp/ci/main; HOME=$(mktemp -d) bash .ci/run

  `taskset -c 6,7` in front of `bash` runs it on two cores, as CI's budget is stated.
- `signoff/pending` is the one list of what is not built or not met; keys `plan:...` are the project's
  own, keys `<config>:<check>:<item>` are signoff's. No accuracy gate (kit median, unseen points, timed
  paths) may stand there: `python -m tracepi.pending` fails CI if one does.
- `docs/design-review.md` keeps each finding of the design review and where it stands.
- Planted faults are patches under `tests/faults/`, named by a `[[fault]]` entry of a signoff
  configuration; each patch's first lines say it is a deliberate test bug.
- Test inputs the project writes live in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`.
- The cache (`build/cache/`) is keyed by each deck's text, the files it includes, the ngspice version
  and the measuring code (`tracepi/jobs.py`, `measure.py`, `driver.py`): an edit to any of those three
  re-runs every point.
- The sample's mapping cells are characterised in `build/mapping` (a build folder of their own, so that
  their merged libraries hold just them for `signoff/tracepi_mapping.toml`), whose `cache` is a link to
  `build/cache`. `tracepi paths` writes each step's mapping library to `build/mapping/lib/mapping/`.
- `make rc` runs the wire RC check of the adder's nets and the three test trees and writes reports/rc.md.
  CI runs it on the sample's mapping build (`make rc RC_REPORT=build/rc.md`) as an accuracy gate on
  trace-pi's delays, slews and sink increments against ngspice; OpenSTA's figures stand in the report
  beside them, and their misses in `plan:rc:opensta`. A test tree with a row `plan:rc:trees:KEY` in
  `signoff/pending` has its misses printed as LISTED (the check fails if it misses nothing, so that the
  row goes). Planted faults 1, 2 and 4 run the same trace-pi check on the resistive tree alone
  (`--tree resistive_tree`), which passes on a clean copy. A new tree goes into `rc.check.TREES` with
  its SPEF and Verilog in `tests/cases` (`git add -f` the SPEF, which .gitignore hides).
- The receiver models add nine one-point runs an input pin (`sweep.RECEIVER_SLEWS`, `RECEIVER_LOADS`), in the
  phase `receiver models`; `jobs.pincap_point` measures C1 and C2 from the same waveform as the pin
  capacitance.