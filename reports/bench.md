# Bench: one looping ngspice session against one session a point

The arc: AOI22xp5_ASAP7_75t_R, flavour R, TT, 0.7 V, 25 C. It runs from pin A1 to Y with the other inputs at
A2=1, B1=1, B2=0. The grid is the kit's 7 x 7: index_1 runs from 5 to 320 ps and index_2 from 0.36 to 23.04 fF,
both from the kit's Liberty. That gives **49 points**, each with a rising and a falling edge. The driver shape
comes from `jobs.driver_job`. Both modes call `jobs.arc_job`, so they use the same decks a sweep writes:

- (a) all 49 points in one looping session;
- (b) one call a point, which gives 49 one-point sessions.

Each mode runs alone in a fresh worker process, and the two run one after the other. Each run uses a fresh
temporary build folder, so the cache never answers. The wall time covers the whole `arc_job` work: writing the
deck, running ngspice and measuring the waveforms.

## The run

- Command: `make bench`, which ran `.venv/bin/python -m tracepi.bench --build build`
- Started: 2026-12-19 21:58:11 UTC
- Machine: 8 cores (`nproc`); `ngspice -v` printed `ngspice-45 : Circuit level simulation program`
- Load average: 2.47 at start. The machine was shared: two other ngspice processes were running on other
  cores.

| | wall | a point | ngspice sessions | time inside them |
|---|---|---|---|---|
| (a) one looping session | 3.84 s | 0.078 s | 1 | 3.74 s |
| (b) 49 one-point sessions | 5.54 s | 0.113 s | 49 | 4.94 s |

- **Ratio (b)/(a): 1.44.**
- Delays: all 98 (49 points x 2 edges) are the same in both modes. The worst difference printed as 0.0000%,
  against a limit of 0.1%. Exit status 0.
- Peak memory of the looping session's ngspice: **12.4 MiB**. This comes from running its deck again, untimed,
  under `/usr/bin/time -v`.
- Where the extra time in (b) goes: about 25 ms a process more inside ngspice (4.94 − 3.74 s over 48 extra
  processes), and about 10 ms more in Python for each `arc_job` call (its run folder, deck, cache key and netlist copy).

## How much the ratio moves

The same command ran three more times that evening with earlier drafts of the bench. The timing code was the
same in those drafts.

| Started (UTC) | (a) wall | (b) wall | Ratio |
|---|---|---|---|
| 21:42:56 | 5.96 s | 8.34 s | 1.40 |
| 21:52:27 | 4.06 s | 5.67 s | 1.40 |
| 21:56:51 | 5.56 s | 6.63 s | 1.19 |

Across the four runs the ratio was 1.19 to 1.44. On this shared machine a single run tells apart "one session is
faster" from "no difference", but not the size of the gain to better than about ±0.1 in the ratio.
