# CI on two cores

`.ci/run` must end within 60 minutes on a machine of two cores. We run it as CI does, on a fresh clone
with a copy of `shared` beside it, an empty HOME, no TERM and no standard input, pinned to two cores
(`taskset -c 0,1`, so that `nproc` says 2 and the sample runs two workers). The times below are read
from the `=== step (Ns)` lines that `.ci/run` prints and from the run records of the sample's sweeps.
We write down below what else ran on the machine meanwhile.

## Run of commit 8ee3c79

Commit 8ee3c79 starts each edge of every table's point from the operating point of the state before it,
two transients a point where there was one. Its two-core run (`taskset -c 0,1`) ended green in 1620 s
(27.0 minutes): 1143 tests passed, the wire RC gate passed (34 listed misses of the test trees),
the chain wrote its figures, `signoff run` gave SIGNOFF PASS on all six configurations, and the pending
check passed with 14 rows. The whole sweep of R, L and SL (six workers) and the chain experiment (two)
ran meanwhile on the other six cores, pinned there.

| phase | time (s) |
|---|---|
| install | 26 |
| tests (`make test`) | 176 |
| sample characterisation (`make sample`) | 1157 |
| wire RC gate (`make rc`) | 39 |
| the chain experiment, short (`make chain-sample`) | 138 |
| `signoff run` on the six configurations | 84 |

| sweep | what | wall time (s) | ngspice (s) |
|---|---|---|---|
| `sweep-20261221T154750Z-afeaec25` | five study cells, R, TT 0.70 V | 285 | 541 |
| `sweep-20261221T155236Z-98b55dee` | BUFx4, R, TT 0.70 V and 0.45 V | 18 | 26 |
| `sweep-20261221T155256Z-0d67d9ab` | BUFx4, L and SL, TT 0.70 V and 0.65 V | 58 | 110 |
| `sweep-20261221T155355Z-c2355f3f` | BUFx4, R, FF 0.77 V | 23 | 34 |
| `sweep-20261221T155420Z-7e891c0a` | BUFx4, R, SS 0.63 V | 24 | 27 |
| `sweep-20261221T155445Z-2ee774a7` | BUFx4, R, TT 40-80, 0.70 V and 0.65 V | 35 | 64 |
| `sweep-20261221T155522Z-82c2936d` | the eleven mapping cells, R, TT 0.70 V and 0.55 V | 698 | 1293 |

## Runs of commits 2aa5a09 and 5054534, and FAx1 out of the sample

Commit 2aa5a09 brought the short chain experiment into CI (`make chain-sample`), the wire RC check's
current source (two more responses a net) and the tests of the paths' second half. Two clean-clone runs
ran at once on this machine: 5054534 (2aa5a09 with one more row in `signoff/pending`) on six cores
(`taskset -c 2-7`), and 2aa5a09 on two (`taskset -c 0,1`), with a run of the test suite on the six cores
after the first run ended.

The six-core run of 5054534 ended green in 1955 s (32.6 minutes): the tests passed (1123, and the budget
test as its expected failure), the wire RC gate passed, the chain wrote its figures, and `signoff run`
gave SIGNOFF PASS on all six configurations.

| phase | time (s) |
|---|---|
| install | 34 |
| tests (`make test`) | 398 |
| sample characterisation (`make sample`) | 1264 |
| wire RC gate (`make rc`) | 65 |
| the chain experiment, short (`make chain-sample`) | 86 |
| `signoff run` on the six configurations | 108 |

The two-core run of 2aa5a09 was stopped at 53.3 minutes, in the mapping cells' sweep, which took 905 s
in the run of commit ca3865e below: it could not end within 60. Its tests took 408 s, and the sweep of the
six study cells at 0.70 V (run `sweep-20261221T043526Z-2dc689a1`) took 2001 s of wall time and 3083 s of
ngspice on two workers, of which FAx1 took 2242 s (1339 points), about 30% more ngspice than the same
sweep in the run of commit ca3865e, because every core of the machine was busy. The smaller sweeps took
208 s. FAx1 was then cut from CI's sample (`cells/ci_study.txt`; commit bdbcf4a): it is judged in the
whole sweeps (`signoff/study_scaling_*.toml`). With it out, `tests/test_ci_budget.py` estimates the
sample at 25.0 minutes of ngspice on two workers and passes.

## Run of commit ca3865e

The whole run took 3218 s (53.6 minutes) and ended green: the tests passed (903, and the budget test as
its listed expected failure), the wire RC gate passed with the three test trees (the listed trees' misses
printed as LISTED), and `signoff run` gave SIGNOFF PASS on all six configurations. A whole sweep of
flavour L ran on the other six cores throughout, and the sample's sweeps ran about 8% slower than in the
run of commit 7da012d below.

| phase | time (s) |
|---|---|
| install (virtual environment, package, numpy, matplotlib, pytest) | 29 |
| tests (`make test`; the budget test alone about 170) | 304 |
| sample characterisation (`make sample`: sweeps, merges, mapping, paths, read check) | 2714 |
| wire RC gate (`make rc`) | 45 |
| `signoff run` on the six configurations | 126 |
| the pending list | 0 |

The sample's sweeps, each on two workers:

| run | sweep | points run | wall time (s) | ngspice time (s) |
|---|---|---|---|---|
| `sweep-20261220T222154Z-591e44ac` | `--flavour R --corner TT --cells cells/scaling.txt --vdd-step 50m --vdd-min 0.70` | 3624 | 1608 | 2528 |
| `sweep-20261220T224843Z-7f0076f1` | `--flavour R --corner TT --cells cells/ci_one.txt --vdd-step 250m --vdd-min 0.45` | 90 | 24 | 34 |
| `sweep-20261220T224912Z-836e8132` | `--flavour L,SL --corner TT --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.65` | 360 | 70 | 131 |
| `sweep-20261220T225024Z-011cfe41` | `--flavour R --corner FF --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.77` | 90 | 22 | 33 |
| `sweep-20261220T225048Z-6175e74a` | `--flavour R --corner SS --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.63` | 90 | 25 | 27 |
| `sweep-20261220T225115Z-0a1742a8` | `--flavour R --corner TT --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.65 --thresholds 40-80` | 180 | 36 | 65 |
| `sweep-20261220T225154Z-fe4acd1a` | `--build build/mapping --flavour R --corner TT --cells cells/mapping.txt --vdd-step 150m --vdd-min 0.55` | 6361 | 905 | 1703 |

In all, the sample ran 10795 points in 4522 s of ngspice, 37.7 minutes on two workers.

## Run of commit cc67493

This run ended green as well (SIGNOFF PASS on all six configurations), in 3783 s (63.1 minutes), while
the whole L sweep's refinement and its sign-off (run sweep-20261220T222320Z-3d3f05c3) took the other six
cores: the six study cells at 0.70 V took 33.6 minutes against 26.8 in the run above. A two-core machine
that runs CI alone does not meet that load; the run above is the one that stands for the budget.

## Run of commit 7da012d

The whole run took 2823 s (47.1 minutes) and ended green: the tests passed (859, and the budget test as
its listed expected failure), the wire RC gate passed (on the adder's nets and the resistive tree at
0.70 V, before the other test trees came), and `signoff run` gave SIGNOFF PASS on all six
configurations. The other cores were mostly idle.

| phase | time (s) |
|---|---|
| install (virtual environment, package, numpy, matplotlib, pytest) | 25 |
| tests (`make test`) | 138 |
| sample characterisation (`make sample`: sweeps, merges, mapping, paths, read check) | 2493 |
| wire RC gate (`make rc`) | 45 |
| `signoff run` on the six configurations | 122 |
| the pending list | 0 |

The sample's sweeps, each on two workers:

| run | sweep | points run | wall time (s) | ngspice time (s) |
|---|---|---|---|---|
| `sweep-20261220T211911Z-a30eb065` | `--flavour R --corner TT --cells cells/scaling.txt --vdd-step 50m --vdd-min 0.70` | 3624 | 1490 | 2353 |
| `sweep-20261220T214402Z-f72e1d52` | `--flavour R --corner TT --cells cells/ci_one.txt --vdd-step 250m --vdd-min 0.45` | 90 | 19 | 29 |
| `sweep-20261220T214424Z-37ffa44a` | `--flavour L,SL --corner TT --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.65` | 360 | 52 | 99 |
| `sweep-20261220T214518Z-75fbb715` | `--flavour R --corner FF --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.77` | 90 | 23 | 34 |
| `sweep-20261220T214542Z-0a2a2719` | `--flavour R --corner SS --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.63` | 90 | 23 | 27 |
| `sweep-20261220T214607Z-2ef83930` | `--flavour R --corner TT --cells cells/ci_one.txt --vdd-step 50m --vdd-min 0.65 --thresholds 40-80` | 180 | 38 | 70 |
| `sweep-20261220T214648Z-10f37d9f` | `--build build/mapping --flavour R --corner TT --cells cells/mapping.txt --vdd-step 150m --vdd-min 0.55` | 6361 | 827 | 1564 |

The six study cells at 0.70 V take most of it, and FAx1 most of those: 1339 points and 1715 s of ngspice
of the first sweep's 2353 s. Its wall time is 1.27 times its ngspice time over two workers, because
FAx1's jobs end each phase on one worker while the other waits. In all, the sample ran 10795 points in
4176 s of ngspice, 34.8 minutes on two workers. The estimate of `tests/test_ci_budget.py` is higher
(pending `plan:ci:budget`).

Before the sample was cut, the second review's two-core run of commit f9870a3 took 71.6 minutes by its
own account, of which the sample 65.7 (the six study cells at 0.70 V and 0.65 V about 45).
