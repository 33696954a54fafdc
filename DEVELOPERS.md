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
- `make rc` runs the wire RC check of the adder's nets and the resistive tree and writes reports/rc.md;
  it is not in CI while its comparisons miss (`plan:rc:ceff`). Planted faults 1 and 2 run its
  trace-pi delay check on the resistive tree, which passes on a clean copy.
