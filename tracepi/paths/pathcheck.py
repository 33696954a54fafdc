"""The worst paths of each step rebuilt in ngspice and held to OpenSTA (architecture, section 13, items 4
to 6).

At each step, OpenSTA's worst paths to each endpoint and edge are sensitised in its order, and the first
with a pair is taken. Of its pairs, the one whose steady side inputs hold each stage's winning side
state is simulated; with none such, up to sensitise.CANDIDATES are simulated and the slowest is kept.
That pair's path is timed again by OpenSTA with every other primary input held at its level, and by
trace-pi's own pi and Ceff stage by stage. The gate: OpenSTA's held delay within GATE of ngspice's on
every path.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from .. import pool as pool_mod
from ..rc import check
from ..units import vdd_name
from . import pathsim, sensitise, stages as stages_mod, timing, winners
from .mapping import PathsError

GATE = 0.10             # OpenSTA's held path delay within this share of ngspice's
PATHS_AN_ENDPOINT = 40  # OpenSTA's worst paths asked of each endpoint and edge


@dataclass
class PathResult:
    """One endpoint and edge at one step."""
    key: tuple                      # (endpoint, edge)
    vdd: float
    path: object = None             # timing.TimedPath, the first sensitised
    false: list = field(default_factory=list)   # (path name, reason) of the paths before it
    pair: object = None             # sensitise.Pair simulated
    unmatched: tuple = ()           # stages whose winning side state the pair does not hold
    candidates: dict = field(default_factory=dict)   # {pair name: (sensitise.Candidate, pathsim.PathFigures)}
    ngspice: object = None          # pathsim.PathFigures
    held: object = None             # timing.CaseTiming
    own: list = field(default_factory=list)     # stages.StageTiming, trace-pi's
    error: str = ""

    @property
    def name(self) -> str:
        return f"{self.key[0]} {self.key[1]} at {vdd_name(self.vdd)}"

    @property
    def own_delay(self) -> float:
        return sum(stage.delay + stage.wire for stage in self.own)


@dataclass(frozen=True)
class StepInputs:
    vdd: float
    library: Path
    input_slew_ps: float
    folder: Path


def gate(results: list[PathResult]) -> list[str]:
    """One line a path whose OpenSTA delay with the other inputs held lies more than GATE from ngspice's,
    or that could not be simulated or timed; an empty list passes."""
    lines = []
    for result in results:
        if result.error:
            lines.append(f"FAILED {result.name}: {result.error}")
            continue
        if result.ngspice is None or result.held is None:
            lines.append(f"FAILED {result.name}: no ngspice or no OpenSTA delay")
            continue
        direct = result.ngspice.delay * 1e12
        held = result.held.path.delay
        if not abs(held - direct) <= GATE * abs(direct):
            lines.append(f"FAILED {result.name} {timing.path_name(result.path)}: OpenSTA {held:.2f} ps with the "
                         f"other inputs held against ngspice {direct:.2f} ps ({(held - direct) / direct:+.1%}, "
                         f"bound {GATE:.0%})")
    return lines


def select(design: sensitise.Netlist, paths: list) -> tuple[object, object, list]:
    """(path, sensitisation, false paths) of one endpoint and edge: the first of OpenSTA's paths that has
    a pair; none of them having one fails naming the endpoint."""
    found = sensitise.first_sensitised(design, paths)
    false = [(timing.path_name(p), s.reason) for p, s in zip(paths, found) if s.false]
    if found[-1].false:
        raise PathsError(f"none of OpenSTA's {len(paths)} worst paths to {paths[0].endpoint} has a sensitising "
                         f"pair; the last: {found[-1].reason}")
    return paths[len(found) - 1], found[-1], false


def check_paths(mapped: Path, top: str, spef: Path, steps: list[StepInputs], build: Path, records: dict,
                flavour: str, corner: str, jobs: int = 1) -> list[PathResult]:
    """Every endpoint and edge at every step, each a PathResult; an input that cannot be used fails the
    path's result, named, and the gate fails on it. Each path and pair runs in one ngspice session over
    every step that takes it."""
    design = sensitise.load(mapped, steps[0].library)
    own_design = check.read_design(mapped, spef, top, flavour, corner)
    results, chosen = select_all(design, mapped, top, spef, steps, records)
    run_sessions(design, spef, chosen, flavour, corner, build, jobs)
    for step in steps:
        library = check.read_library(step.library)
        for result in (r for r in results if r.vdd == step.vdd and not r.error):
            try:
                keep_slowest(result)
                levels = {bit: level for bit, level in result.pair.before.items() if bit != result.path.startpoint}
                folder = step.folder / "held" / f"{result.key[0]}_{result.key[1]}".replace("[", "_").replace("]", "")
                steady = [(stage.instance, pin, stage.to_pin) for stage in result.path.stages
                          for pin in sensitise.side_pins(design, sensitise.Arc(stage.instance, stage.from_pin,
                                                                               stage.to_pin, stage.from_edge,
                                                                               stage.to_edge))]
                result.held = timing.case_timing(mapped, top, step.library, spef, folder, step.input_slew_ps,
                                                 result.path, levels, steady)
                result.own = stages_mod.path_stages(own_design, library, result.path, step.input_slew_ps * 1e-12)
            except (PathsError, check.CheckError, check.spef.RcError) as error:
                result.error = str(error)
    return results


def select_all(design: sensitise.Netlist, mapped: Path, top: str, spef: Path, steps: list[StepInputs],
               records: dict) -> tuple[list[PathResult], dict]:
    """Each endpoint and edge's path and candidate pairs at every step, and the sessions they need:
    {(route, pair): [(result, candidate, pathsim.Step, temperature)]}."""
    results, sessions = [], {}
    for step in steps:
        found = timing.endpoint_paths(mapped, top, step.library, spef, step.folder / "endpoints", step.input_slew_ps,
                                      PATHS_AN_ENDPOINT)
        for key in sorted(found.paths):
            result = PathResult(key, step.vdd)
            results.append(result)
            try:
                result.path, sensitisation, result.false = select(design, found.paths[key])
                states = winners.path_states(records, step.vdd, result.path)
                sim_step, temp = pathsim.step_of(step.library, step.input_slew_ps, result.path.delay)
                for candidate in sensitise.choose(sensitisation, states):
                    route = sensitisation.route.name
                    sessions.setdefault((route, candidate.name), []).append((result, candidate, sim_step, temp))
                    result.candidates[candidate.name] = None
            except (PathsError, check.CheckError) as error:
                result.error = str(error)
    return results, sessions


def run_sessions(design: sensitise.Netlist, spef: Path, sessions: dict, flavour: str, corner: str,
                 build: Path, jobs: int = 1) -> None:
    """One ngspice session a path and pair over every step that takes it, `jobs` at a time; its figures
    go to each result, and a session that fails fails each of its results, named."""
    work = sorted(sessions.items())
    arguments = [(design, spef, users[0][0].path, users[0][1].pair, [sim_step for _, _, sim_step, _ in users],
                  flavour, corner, users[0][3], build) for _, users in work]
    if jobs <= 1 or len(arguments) <= 1:
        try:
            outcomes = [_session(a) for a in arguments]
        finally:
            pool_mod.remove_run_folders(Path(build).resolve() / "run", [os.getpid()])
    else:
        with pool_mod.workers(jobs, Path(build).resolve() / "run") as pool:
            outcomes = list(pool.map(_session, arguments))
    for ((route, name), users), outcome in zip(work, outcomes):
        if isinstance(outcome, str):
            for result, *_ in users:
                result.error = result.error or f"{route} ({name}): {outcome}"
            continue
        for (result, candidate, _, _), found in zip(users, outcome):
            result.candidates[name] = (candidate, found)


def _session(arguments):
    """pathsim.simulate_path on one session's arguments: its figures, or its failure's message."""
    design, spef, path, pair, steps, flavour, corner, temp, build = arguments
    try:
        return pathsim.simulate_path(design, spef, path, pair, steps, flavour=flavour, corner=corner, temp=temp,
                                     build=build)
    except (PathsError, check.spef.RcError) as error:
        return str(error)


def keep_slowest(result: PathResult) -> None:
    """The candidate simulated alone, or the slowest of several by ngspice's path delay."""
    runs = result.candidates
    missing = [name for name, run in runs.items() if run is None]
    if missing:
        raise PathsError(f"{result.name}: no ngspice run of pair {missing[0]}")
    candidates = [candidate for candidate, _ in runs.values()]
    chosen = candidates[0] if len(candidates) == 1 else sensitise.slowest(
        candidates, {name: found.delay for name, (_, found) in runs.items()})
    result.pair, result.unmatched, result.ngspice = chosen.pair, chosen.unmatched, runs[chosen.name][1]


# ---------------------------------------------------------------- the record and the report

def entry_of(result: PathResult) -> dict:
    """One result as the run record keeps it, times in ps and energies in fJ."""
    entry = {"endpoint": result.key[0], "edge": result.key[1], "vdd": result.vdd, "error": result.error,
             "false": [list(x) for x in result.false]}
    if result.error:
        return entry
    figures, held = result.ngspice, result.held
    entry.update({
        "path": timing.path_name(result.path), "pair": result.pair.name, "unmatched": list(result.unmatched),
        "candidates": {name: found.delay * 1e12 for name, (_, found) in result.candidates.items()},
        "delay_ngspice_ps": figures.delay * 1e12, "delay_held_ps": held.path.delay,
        "delay_unconstrained_ps": held.unconstrained.delay, "delay_own_ps": result.own_delay * 1e12,
        "slew_ngspice_ps": figures.slew * 1e12, "energy_fj": figures.energy * 1e15,
        "circuit_energy_fj": figures.circuit_energy * 1e15, "edp_fj_ps": figures.edp * 1e27,
        "stages": [stage_entry(ngspice, opensta, own)
                   for ngspice, opensta, own in zip(figures.stages, held.path.stages, result.own)]})
    return entry


def stage_entry(ngspice, opensta, own) -> dict:
    """One stage three ways: ngspice, OpenSTA with the inputs held (its arc's own slew where
    report_dcalc gives it) and trace-pi."""
    return {"instance": ngspice.instance, "cell": ngspice.cell, "arc": f"{ngspice.from_pin}->{ngspice.to_pin}",
            "edges": f"{ngspice.from_edge}->{ngspice.to_edge}",
            "delay_ps": [ngspice.delay * 1e12, opensta.delay, own.delay * 1e12],
            "slew_ps": [ngspice.slew * 1e12, opensta.arc_slew if opensta.arc_slew is not None else opensta.slew,
                        own.slew * 1e12],
            "energy_fj": ngspice.energy * 1e15}


def normalise(entries: list[dict], nominal: float) -> None:
    """Each path's delay, energy and EDP over its own at the nominal step, where both steps simulated it."""
    base = {(e["endpoint"], e["edge"]): e for e in entries if e["vdd"] == nominal and not e["error"]}
    for e in entries:
        b = base.get((e["endpoint"], e["edge"]))
        if e["error"] or b is None:
            continue
        e["ratio"] = {"delay": e["delay_ngspice_ps"] / b["delay_ngspice_ps"],
                      "energy": e["energy_fj"] / b["energy_fj"], "edp": e["edp_fj_ps"] / b["edp_fj_ps"]}


def render(entries: list[dict], gate_lines: list[str]) -> list[str]:
    """The report's section: each step's paths with their vectors, delay three ways, energy and EDP, the
    stage table of each path, and the gate's verdict."""
    lines = ["## The worst paths in ngspice", "",
             "At each step, OpenSTA's worst paths to each endpoint and edge were sensitised in its order; the "
             "first with a pair of input vectors (only the launching input moves, every side input of every "
             "path cell holds one value, hazard-free under a three-valued simulation) was taken, its pair by "
             "the vector rule (the steady side inputs that won each stage's table entry, else the slowest of "
             f"up to {sensitise.CANDIDATES} candidates in ngspice), and simulated in ngspice as the whole mapped "
             "netlist with every net's RC tree from the SPEF, one supply a path cell. OpenSTA timed the same "
             "path again with every other primary input held at the pair's levels; trace-pi's own delay is "
             f"the sum of its pi and Ceff stages. The gate holds OpenSTA's held delay within {GATE:.0%} of "
             "ngspice's. Delays in ps, energy per operation in fJ (the path cells' own supplies), EDP in fJ ps; "
             "ratios are to the same path at the nominal step.", ""]
    if gate_lines:
        lines += ["The gate failed:", ""] + [f"- {line}" for line in gate_lines] + [""]
    else:
        lines += [f"The gate passed on all {len(entries)} paths.", ""]
    lines += ["| step | endpoint | edge | path | pair | ngspice | OpenSTA held | OpenSTA | trace-pi | energy | EDP | "
              "delay ratio | EDP ratio |", "|" + "---|" * 13]
    for e in entries:
        if e["error"]:
            lines.append(f"| {vdd_name(e['vdd'])} | {e['endpoint']} | {e['edge']} | failed: {e['error'][:160]} |"
                         + " |" * 9)
            continue
        ratio = e.get("ratio", {})
        lines.append(f"| {vdd_name(e['vdd'])} | {e['endpoint']} | {e['edge']} | {e['path']} | `{e['pair']}` | "
                     f"{e['delay_ngspice_ps']:.2f} | {e['delay_held_ps']:.2f} | {e['delay_unconstrained_ps']:.2f} | "
                     f"{e['delay_own_ps']:.2f} | {e['energy_fj']:.3g} | {e['edp_fj_ps']:.4g} | "
                     f"{ratio.get('delay', float('nan')):.3f} | {ratio.get('edp', float('nan')):.3f} |")
    lines += ["", "The step of least EDP of each path (a tie taken at the higher supply): "
              + ", ".join(f"{endpoint} {edge} {vdd_name(vdd)}" for (endpoint, edge), vdd in least_edp(entries).items())
              + "."]
    false = [(e, name, reason) for e in entries for name, reason in e["false"]]
    if false:
        lines += ["", "Paths found false and passed over:", ""]
        lines += [f"- {vdd_name(e['vdd'])} {e['endpoint']} {e['edge']}: {name}: {reason}" for e, name, reason in false]
    unmatched = [e for e in entries if not e["error"] and e["unmatched"]]
    if unmatched:
        lines += ["", "Pairs that do not hold every stage's winning side state (the stages named):", ""]
        lines += [f"- {vdd_name(e['vdd'])} {e['endpoint']} {e['edge']}: {', '.join(e['unmatched'])}" for e in unmatched]
    for e in entries:
        if e["error"]:
            continue
        lines += ["", f"### {vdd_name(e['vdd'])} {e['endpoint']} {e['edge']}: {e['path']}", "",
                  "| instance | cell | arc | edges | delay ngspice | OpenSTA | trace-pi | slew ngspice | OpenSTA | "
                  "trace-pi | energy |", "|" + "---|" * 11]
        lines += [f"| {s['instance']} | {s['cell']} | {s['arc']} | {s['edges']} | "
                  + " | ".join(f"{x:.2f}" for x in s["delay_ps"]) + " | "
                  + " | ".join(f"{x:.2f}" for x in s["slew_ps"]) + f" | {s['energy_fj']:.3g} |" for s in e["stages"]]
    return lines + [""]


def least_edp(entries: list[dict]) -> dict:
    """{(endpoint, edge): the supply of its least EDP}; of equal EDPs, the higher supply."""
    best = {}
    for e in entries:
        if e["error"]:
            continue
        key = (e["endpoint"], e["edge"])
        if key not in best or (e["edp_fj_ps"], -e["vdd"]) < best[key]:
            best[key] = (e["edp_fj_ps"], -e["vdd"])
    return {key: -value[1] for key, value in sorted(best.items())}


def plot(entries: list[dict], path: Path) -> None:
    """Path delay and EDP against the supply, one line an endpoint and edge, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    keys = sorted({(e["endpoint"], e["edge"]) for e in entries if not e["error"]})
    for key in keys:
        points = sorted((e["vdd"], e["delay_ngspice_ps"], e["edp_fj_ps"]) for e in entries
                        if not e["error"] and (e["endpoint"], e["edge"]) == key)
        vdds = [p[0] for p in points]
        left.plot(vdds, [p[1] for p in points], marker="o", label=f"{key[0]} {key[1]}")
        right.plot(vdds, [p[2] for p in points], marker="o")
    left.set_xlabel("VDD (V)")
    left.set_ylabel("path delay, ngspice (ps)")
    right.set_xlabel("VDD (V)")
    right.set_ylabel("EDP (fJ ps)")
    left.legend(fontsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
