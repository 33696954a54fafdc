"""The chain experiment beyond the study: the cell characterised by `tracepi sweep` with each threshold set
of chain.STA_SETS, and the same chain timed by OpenSTA on each step's library against the whole chain."""
from __future__ import annotations

import json
from pathlib import Path

from . import chain as chain_mod
from . import sweep as sweep_mod
from .paths import timing
from .paths.mapping import PathsError
from .units import vdd_name

SCRIPT = Path(__file__).parent / "chain.tcl"
INPUT, OUTPUT, TOP = "chain_in", "chain_out", "chain"
# OpenSTA's time unit and report digits for a path up to 500 ns, and beyond (see chain.tcl)
UNITS = (("ns", 1e3, 6), ("us", 1e6, 9))
LONG_PATH_PS = 500e3


def netlist(cell, stages: int, state: dict) -> str:
    """Verilog of the whole chain as ngspice simulates it: `stages` copies from INPUT to OUTPUT, side
    inputs tied to their levels, and one more copy on OUTPUT with its output left open."""
    wires = [f"n{k}" for k in range(1, stages)]
    nodes = [INPUT] + wires + [OUTPUT]
    lines = [f"// The chain experiment's whole chain: {stages} copies of {cell.name} and one more as the last load.",
             f"module {TOP} ({INPUT}, {OUTPUT});", f"  input {INPUT};", f"  output {OUTPUT};"]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    for k in range(1, stages + 2):
        pins = []
        for port in cell.inputs + cell.outputs:
            if port == cell.pin:
                pins.append(f".{port}({nodes[k - 1]})")
            elif port == cell.out:
                pins.append(f".{port}({nodes[k] if k <= stages else ''})")
            elif port in state:
                pins.append(f".{port}(1'b{state[port]})")
            else:
                pins.append(f".{port}()")
        lines.append(f"  {cell.name} X{k} ({', '.join(pins)});")
    return "\n".join(lines + ["endmodule", ""])


def time_chain(liberty: Path, verilog: Path, folder: Path, slews_ps: dict, stages: int, long: bool = False) -> dict:
    """OpenSTA's delay (ps) from INPUT to OUTPUT for each input edge, given each edge's input slew (ps) and
    whether the path is long (past LONG_PATH_PS). The report is read strictly and must hold one path of
    `stages` cell arcs starting on that edge."""
    unit, scale, digits = UNITS[1 if long else 0]
    timing.check_file(liberty, "library")
    timing.check_file(verilog, "netlist")
    folder.mkdir(parents=True, exist_ok=True)
    outputs = {"rise": folder / "rise.txt", "fall": folder / "fall.txt"}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    timing.run_tool(timing.STA, SCRIPT, folder / "chain.log", TRACEPI_LIBERTY=liberty, TRACEPI_NETLIST=verilog,
                    TRACEPI_TOP=TOP, TRACEPI_INPUT=INPUT, TRACEPI_OUTPUT=OUTPUT,
                    TRACEPI_TIME_UNIT=unit, TRACEPI_DIGITS=digits, TRACEPI_SLEW_RISE=repr(float(slews_ps["rise"]) / scale),
                    TRACEPI_SLEW_FALL=repr(float(slews_ps["fall"]) / scale),
                    TRACEPI_RISE=outputs["rise"], TRACEPI_FALL=outputs["fall"])
    delays = {}
    for edge, report in outputs.items():
        timing.check_file(report, "OpenSTA report")
        paths = timing.read_report(report)
        if len(paths) != 1:
            raise PathsError(f"{report}: {len(paths)} paths, one was asked for")
        path = paths[0]
        if path.startpoint != INPUT or path.endpoint != OUTPUT or path.pins[0][1] != edge:
            raise PathsError(f"{report}: the path runs from {path.startpoint} ({path.pins[0][1]}) to "
                             f"{path.endpoint}, not from {INPUT} ({edge}) to {OUTPUT}")
        if len(path.stages) != stages:
            raise PathsError(f"{report}: {len(path.stages)} cell arcs on the path, not {stages}")
        delays[edge] = path.delay * scale
    return delays


def sweep_thresholds(name: str):
    return None if name == chain_mod.KIT else tuple(int(x) for x in name.split("-"))


def run_sweeps(opts, lowest: float) -> dict:
    """One `tracepi sweep` of the cell a set of STA_SETS, from nominal down to `lowest`, into the
    chain's build folder. Returns {set: (outcome, its record)}."""
    done = {}
    for name in chain_mod.STA_SETS:
        options = sweep_mod.Options(flavours=[opts.flavour], corner=opts.corner, cells=[opts.cell],
                                    vdd_step=opts.vdd_step, vdd_min=lowest, thresholds=sweep_thresholds(name),
                                    workers=opts.workers, build=opts.build,
                                    command=f"{opts.command} (its sweep with the {name} thresholds)")
        outcome = sweep_mod.run_sweep(options)
        rid = outcome.report["run_id"]
        record = json.loads((Path(opts.build) / "runs" / rid / "record.json").read_text())
        done[name] = (outcome, record)
    return done


def library_of(outcome, cell: str, vdd: float) -> tuple[Path | None, str]:
    """The Liberty file a sweep wrote for the cell at one step, or None and why there is none."""
    for flavour, corner, v, thr, name, path in outcome.written:
        if name == cell and abs(v - vdd) < 1e-9:
            return Path(path), ""
    for flavour, corner, v, thr, name, reason in outcome.left_out:
        if name == cell and abs(v - vdd) < 1e-9:
            return None, f"left out by the sweep: {reason}"
    return None, "not reached by the sweep (below its floor)"


def run_sta(opts, planned: dict, rid: str, results: list, working: list) -> dict:
    """The sweeps, then OpenSTA on each step with a whole chain, per library: its path delay against the
    chain's, per input edge."""
    if not working:
        return {"sweeps": {}, "steps": [], "failures": [("all steps", "no step has a whole chain to time")]}
    sweeps = run_sweeps(opts, min(working))
    cell = planned["cell"]
    folder = Path(planned["base"]["build"]) / "runs" / rid / "sta"
    failures = [(f"sweep {name}", f"{what}: {message}") for name, (outcome, _) in sweeps.items()
                for what, message in outcome.failures]
    steps = []
    for result in results:
        if result["vdd"] not in working:
            continue
        state = result["state"]
        verilog = folder / "chain.v"
        folder.mkdir(parents=True, exist_ok=True)
        verilog.write_text(netlist(cell, opts.stages, state))
        row = {"vdd": result["vdd"], "sets": {}, "missing": {}}
        for name in chain_mod.STA_SETS:
            liberty, why = library_of(sweeps[name][0], cell.name, result["vdd"])
            if liberty is None:
                row["missing"][name] = why
                continue
            chain = result["chain"]["figures"]
            slews = {edge: chain[edge]["slews"][name][0] * 1e12 for edge in ("rise", "fall")}
            try:
                long = max(chain[edge]["path"] for edge in ("rise", "fall")) * 1e12 > LONG_PATH_PS
                delays = time_chain(liberty, verilog, folder / vdd_name(result["vdd"]) / name, slews, opts.stages, long)
            except PathsError as error:
                failures.append((f"{vdd_name(result['vdd'])} {name}", str(error)))
                continue
            row["sets"][name] = [{"edge": edge, "input_slew_ps": slews[edge], "sta_ps": delays[edge],
                                  "chain_ps": chain[edge]["path"] * 1e12,
                                  "error_pct": chain_mod.percent(delays[edge], chain[edge]["path"] * 1e12),
                                  "liberty": str(liberty)} for edge in ("rise", "fall")]
        steps.append(row)
    return {"sweeps": {name: {"run_id": record["run_id"], "wall_s": record["wall_s"], "ngspice_s": record["ngspice_s"],
                              "points_run": sum(p.get("run", 0) for p in record["points"]),
                              "points_cached": sum(p.get("cached", 0) for p in record["points"]),
                              "floors": record["floors"], "left_out": record["left_out"]}
                       for name, (_, record) in sweeps.items()},
            "steps": steps, "failures": failures}
