"""The chain experiment's report (markdown) and its plot like the study's Figure 5, from a run record.

`python -m tracepi.chain_report RECORD REPORT [PLOT]` writes both; the plot goes under the build folder
and is never committed.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .units import vdd_name

FIGURES = (("stage_delay", "stage delay"), ("stage_slew", "stage slew"), ("path_delay", "path delay"))
STUDY_BEST = "40-80|inverter"
STUDY_BEST_FIGURES = (2.06, 1.97, 1.38)     # stage delay, stage slew, path delay (%), its 65 nm process
PLOT_STEPS = 4


class ReportError(Exception):
    pass


def size(figure) -> float:
    """A figure's size: the mean over the stages, or a path delay error's magnitude."""
    return figure["mean"] if isinstance(figure, dict) else abs(figure)


def edge_mean(step: dict, key: str, figure: str) -> float:
    """One figure of one (set, driver), its size averaged over both input edges, as the study's Figure 5."""
    edges = step["figures"][key]
    return (size(edges["rise"][figure]) + size(edges["fall"][figure])) / 2


def score(step: dict, key: str) -> float:
    """The three figures' sizes, averaged over both edges and over the three."""
    return sum(edge_mean(step, key, figure) for figure, _ in FIGURES) / len(FIGURES)


def ranking(step: dict) -> list:
    """(set, driver) keys from least to greatest score; of equal scores, the one listed first."""
    keys = list(step["figures"])
    return sorted(keys, key=lambda key: (score(step, key), keys.index(key)))


def label(key: str) -> str:
    name, model = key.split("|")
    return f"{'linear' if model == 'ramp' else model} {name}"


def compared_steps(record: dict) -> list:
    return [s for s in record["steps"] if s.get("figures")]


def claims(record: dict) -> list:
    """The study's findings, each with the steps at which ASAP7's numbers hold it and those where they do
    not; a finding whose (set, driver) pairs were not all run is left out."""
    rows = []

    def test(text, pairs, holds):
        keys = {key for pair in pairs for key in pair}
        steps = [s for s in compared_steps(record) if keys <= set(s["figures"])]
        if not steps:
            return
        yes = [vdd_name(s["vdd"]) for s in steps if all(holds(s, *pair) for pair in pairs)]
        no = [vdd_name(s["vdd"]) for s in steps if vdd_name(s["vdd"]) not in yes]
        rows.append((text, yes, no))

    lower = lambda s, a, b: score(s, a) < score(s, b)
    models = [m for m in ("ramp", "inverter") if m in record["drivers"]]
    test("inverter 40-80 is the best of every set and driver", [(STUDY_BEST,)],
         lambda s, key: ranking(s)[0] == key)
    for model in models:
        test(f"{label(f'40-80|{model}')} is better than {label(f'30-70|{model}')} (thresholds nearer the cell's "
             "switching threshold)", [(f"40-80|{model}", f"30-70|{model}")], lower)
        test(f"{label(f'40-80|{model}')} is better than {label(f'40-90|{model}')} and {label(f'45-95|{model}')} "
             "(a wide slew range is worse)", [(f"40-80|{model}", f"40-90|{model}"), (f"40-80|{model}", f"45-95|{model}")],
             lower)
    if len(models) == 2:
        names = [n for n in record["figure_sets"]]
        test("the inverter driver is better than the linear one at every set",
             [(f"{n}|inverter", f"{n}|ramp") for n in names], lower)
    return rows


def ranking_findings(record: dict) -> list:
    """Sentences on which pair ranks first, and where the study's best stands, from the numbers."""
    compared = compared_steps(record)
    if not compared:
        return []
    firsts: dict = {}
    for s in compared:
        firsts.setdefault(ranking(s)[0], []).append(vdd_name(s["vdd"]))
    top = max(firsts, key=lambda key: (len(firsts[key]), -list(firsts).index(key)))
    lines = [f"Over the {len(compared)} steps with figures, {label(top)} ranks first at {len(firsts[top])} "
             f"({', '.join(firsts[top])})."]
    others = [f"{label(key)} at {', '.join(steps)}" for key, steps in firsts.items() if key != top]
    if others:
        lines[-1] += " The others that rank first: " + "; ".join(others) + "."
    ranks = [ranking(s).index(STUDY_BEST) + 1 for s in compared if STUDY_BEST in s["figures"]]
    if ranks:
        lines.append(f"Inverter 40-80, the study's best, ranks between {min(ranks)} and {max(ranks)} of "
                     f"{len(ranking(compared[0]))}.")
    return [" ".join(lines), ""]


def sta_findings(sta_steps: list) -> list:
    """Whether the 40-80 library brings OpenSTA nearer the whole chain, step by step."""
    nearer: dict = {"kit": [], "40-80": []}
    for row in sta_steps:
        means = {}
        for name in nearer:
            found = row["sets"].get(name, [])
            if len(found) == 2:
                means[name] = sum(abs(r["error_pct"]) for r in found) / 2
        if len(means) == 2:
            nearer[min(means, key=means.get)].append(vdd_name(row["vdd"]))
    count = len(nearer["kit"]) + len(nearer["40-80"])
    if not count:
        return []
    text = (f"At {len(nearer['40-80'])} of the {count} steps timed on both libraries, OpenSTA on the 40-80 library "
            f"is nearer the whole chain (mean size of both edges' errors)")
    text += f": {', '.join(nearer['40-80'])}." if nearer["40-80"] else "."
    if nearer["kit"]:
        text += f" On the kit's thresholds it is nearer at {', '.join(nearer['kit'])}."
    return [text, ""]


def figure_table(step: dict) -> list:
    lines = ["| driver | thresholds | stage delay mean | stage delay worst | stage slew mean | stage slew worst "
             "| path delay | rank |", "|---|---|---|---|---|---|---|---|"]
    order = ranking(step)
    for key, edges in step["figures"].items():
        name, model = key.split("|")
        cells = []
        for figure, part in (("stage_delay", "mean"), ("stage_delay", "worst"), ("stage_slew", "mean"),
                             ("stage_slew", "worst"), ("path_delay", None)):
            values = [edges[e][figure] if part is None else edges[e][figure][part] for e in ("rise", "fall")]
            cells.append(" / ".join(f"{v:+.2f}" if part != "mean" else f"{v:.2f}" for v in values))
        lines.append(f"| {'linear' if model == 'ramp' else model} | {name} | " + " | ".join(cells)
                     + f" | {order.index(key) + 1} |")
    return lines


def render(record: dict, plot: Path | None) -> str:
    steps = record["steps"]
    compared = compared_steps(record)
    sweeps = record["sta"].get("sweeps", {})
    lines = [f"# The chain experiment: {record['cell']}, {record['stages']} stages", "",
             "Generated by tracepi/chain_report.py (`tracepi chain --report`, or `python -m tracepi.chain_report` on "
             f"a run's record) from the record of run `{record['run_id']}`: `{record['command']}`, commit "
             f"`{record['commit'][:12]}`, {record['ngspice']}.", ""]
    lines += [
        "We repeat the experiment of *Asymmetric Slew Logic Threshold Method on Near Threshold Region* (sections 4 "
        "and 5) on ASAP7 below its nominal supply. The reference is the whole chain in one ngspice deck: "
        f"{record['stages']} copies of {record['cell']}, each driving the next through pin {record['pin']}, the side "
        "inputs held at the levels under which the function lets that pin move the output "
        f"(`{record['out']} = {record['function']}`), and the last stage loaded by one more copy. Stage 1 is driven "
        f"by a {'linear ramp' if record['drivers'][0] == 'ramp' else 'inverter-shaped edge'} whose slew under the "
        "kit's thresholds is the kit's fourth slew index times k(V), the driver's slowdown at that step.", "",
        "Stage by stage, stage 1 is driven as in the chain, and each next stage alone is driven by a driver model "
        "whose slew under a threshold set equals the output slew that the stage before it gave under the same set. "
        "The linear model is a straight ramp. The inverter model is the pin's edge of the two-inverter driver run "
        "at that step, kept at every whole percent of its swing between the pin's own DC levels (and at 0.2%, 0.5%, "
        "99.5% and 99.8%) and scaled onto the rails, not the 17 "
        f"points written in Liberty. A stage alone is loaded by the copies after it in the chain, at most "
        f"{record['load_depth']} of them, so the error of stage 1 shows what that load leaves out.", "",
        "Errors are in percent against the whole chain. Stage delay and stage slew are given as the mean of their "
        "sizes over the stages and as the worst stage (signed). The path delay error is the stages' delays summed "
        "against the chain's delay from its input to its last stage. Each cell gives the value for the rising "
        "input edge, then the falling one. Delays are taken at the kit's 50% thresholds under every set. The rank "
        f"orders the {len(record['figure_sets']) * len(record['drivers'])} (driver, set) pairs by their three "
        f"figures averaged over both edges. The kit's own set is the header's {kit_set(record)}.", ""]

    # the steps
    lines += ["## Steps", "",
              "| step | k(V) | stage 1 input slew (ps, kit) | chain path delay rise / fall (ps) | status |",
              "|---|---|---|---|---|"]
    for s in steps:
        chain = s.get("chain", {}).get("figures")
        delays = f"{chain['rise']['path'] * 1e12:.2f} / {chain['fall']['path'] * 1e12:.2f}" if chain else ""
        status = s["status"] if not s.get("reason") else f"{s['status']}: {s['reason'][:240]}"
        kv = f"{s['kv']:.3f}" if s.get("kv") else ""
        slew = f"{s['first_slew'] * 1e12:.6g}" if s.get("first_slew") else ""
        lines.append(f"| {vdd_name(s['vdd'])} | {kv} | {slew} | {delays} | {status.replace('|', '/')} |")
    lines.append("")
    if record["floor"]:
        floor = next(s for s in steps if s["vdd"] == record["floor"]["vdd"])
        text = (f"The chain's floor is {vdd_name(floor['vdd'])}: {record['floor']['reason']}. That step gives no "
                "figures.")
        if "chain" not in floor and "kv" not in floor:
            text += (" The whole chain was not simulated there, because without the driver run neither stage 1's "
                     "slew (k(V)) nor the inverter model can be made.")
        lines += [text, ""]
    else:
        lines += ["The chain carried both edges to its last stage at every step run; its floor was not reached.", ""]
    firsts = [(abs(edges[e][figure]["errors"][0]), vdd_name(s["vdd"])) for s in compared
              for edges in s["figures"].values() for e in ("rise", "fall") for figure in ("stage_delay", "stage_slew")]
    if firsts:
        worst = max(firsts)
        lines += [f"Stage 1 alone, driven as in the chain and loaded by the copies after it, is within {worst[0]:.2f}% "
                  f"of the chain's stage 1 in delay and slew at every step (the most at {worst[1]}).", ""]
    run_line = (f"The chain's ngspice part ran {record['points_run']} points ({record['points_cached']} from the cache) "
                f"in {record['ngspice_s']:.0f} s of ngspice and {record['chain_wall_s']:.0f} s of wall time on "
                f"{record['options']['workers']} workers; the whole run took {record['wall_s']:.0f} s.")
    if sweeps:
        run_line += " Its sweeps: " + "; ".join(
            f"`{v['run_id']}` ({name} thresholds, "
            + (f"{v['points_run']} points run" if v["points_run"] else "every point from the cache")
            + (f", {v['points_cached']} from the cache" if v["points_run"] and "points_cached" in v else "")
            + f", {v['wall_s']:.0f} s)"
            for name, v in sweeps.items()) + "."
    lines += [run_line, ""]
    if record["failures"]:
        lines += ["Failures (tool failures, never a floor):", ""]
        lines += [f"- {what}: {message[:400]}" for what, message in record["failures"]] + [""]

    # the figures
    lines += ["## Figures per step", ""]
    for s in compared:
        lines += [f"### {vdd_name(s['vdd'])}", ""] + figure_table(s) + [""]

    # the ranking
    lines += ["## The study's ranking beside ours", "",
              "The study found the error falling as the slew thresholds approach the cell's switching threshold, "
              "a wide slew range slightly worse, the inverter driver better than the linear one, and inverter "
              f"40-80 best ({STUDY_BEST_FIGURES[0]}%, {STUDY_BEST_FIGURES[1]}% and {STUDY_BEST_FIGURES[2]}% in stage "
              "delay, stage slew and path delay on its 65 nm process). Below, each finding with the steps at which "
              "ASAP7's figures hold it.", "",
              "| the study's finding | steps where ASAP7 agrees | steps where it does not |", "|---|---|---|"]
    for text, yes, no in claims(record):
        lines.append(f"| {text} | {', '.join(yes) or 'none'} | {', '.join(no) or 'none'} |")
    lines += [""] + ranking_findings(record)
    lines += ["| step | first | second | third | inverter 40-80 | mean figures of inverter 40-80 (%) |",
              "|---|---|---|---|---|---|"]
    for s in compared:
        order = ranking(s)
        best = (f"{order.index(STUDY_BEST) + 1} of {len(order)}", " / ".join(
            f"{edge_mean(s, STUDY_BEST, f):.2f}" for f, _ in FIGURES)) if STUDY_BEST in order else ("not run", "")
        lines.append(f"| {vdd_name(s['vdd'])} | " + " | ".join(
            f"{label(k)} ({score(s, k):.2f}%)" for k in order[:3]) + f" | {best[0]} | {best[1]} |")
    lines.append("")

    # OpenSTA
    sta_steps = record["sta"].get("steps", [])
    if sta_steps:
        lines += ["## OpenSTA on the kit's thresholds and on 40-80", "",
                  "Beyond the study, the cell was characterised by `tracepi sweep` with the kit's thresholds and "
                  "with 40-80 at each step into this run's build folder, and the same chain (the same side inputs, "
                  "the same last load) was timed by OpenSTA on each library. OpenSTA's input slew is the whole "
                  "chain's own input measured under the library's thresholds. The error is OpenSTA's path delay "
                  "against the whole chain's. Note that the libraries' tables are made with the two-inverter "
                  "driver's waveform on every input, while the chain's stage 1 is driven by "
                  f"{'a linear ramp' if record['drivers'][0] == 'ramp' else 'that waveform'}, and that OpenSTA "
                  "loads each stage with the next one's pin capacitance.", "",
                  "| step | kit rise | kit fall | 40-80 rise | 40-80 fall | nearer the chain |", "|---|---|---|---|---|---|"]
        for row in sta_steps:
            cells, means = [], {}
            for name in ("kit", "40-80"):
                found = {r["edge"]: r for r in row["sets"].get(name, [])}
                for edge in ("rise", "fall"):
                    cells.append(f"{found[edge]['error_pct']:+.2f}% ({found[edge]['sta_ps']:.6g} ps)" if edge in found
                                 else row["missing"].get(name, "failed")[:80])
                if len(found) == 2:
                    means[name] = (abs(found["rise"]["error_pct"]) + abs(found["fall"]["error_pct"])) / 2
            nearer = min(means, key=means.get) if len(means) == 2 else ""
            lines.append(f"| {vdd_name(row['vdd'])} | " + " | ".join(cells) + f" | {nearer} |")
        lines += [""] + sta_findings(sta_steps)
    if plot is not None:
        lines += [f"The plot of the figures like the study's Figure 5 is `{shown_path(plot)}` (not committed).", ""]
    return "\n".join(lines)


def shown_path(path: Path) -> Path:
    """A path as the report names it: from the folder the command ran in when it lies there, so that a
    committed report carries no folder of the machine that wrote it."""
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return path


def kit_set(record: dict) -> str:
    kit = record["sets"]["kit"]
    return f"{kit['slew_lower_rise'] * 100:.0f}-{kit['slew_upper_rise'] * 100:.0f}"


def plot_steps(compared: list) -> list:
    """At most PLOT_STEPS steps: nominal, the lowest, and evenly between."""
    if len(compared) <= PLOT_STEPS:
        return compared
    picks = sorted({round(k * (len(compared) - 1) / (PLOT_STEPS - 1)) for k in range(PLOT_STEPS)})
    return [compared[k] for k in picks]


def plot(record: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    compared = compared_steps(record)
    if not compared:
        raise ReportError("no step with figures to plot")
    keys = list(compared[0]["figures"])
    chosen = plot_steps(compared)
    fig, axes = plt.subplots(3, 1, figsize=(11, 10), sharex=True)
    width = 0.8 / len(chosen)
    for ax, (figure, title), letter in zip(axes, FIGURES, "abc"):
        for n, s in enumerate(chosen):
            values = [edge_mean(s, key, figure) if key in s["figures"] else 0.0 for key in keys]
            ax.bar([k + n * width for k in range(len(keys))], values, width, label=f"{s['vdd']:.2f} V")
        ax.set_ylabel("error (%)")
        ax.set_title(f"({letter}) {title}, mean of both edges")
    axes[-1].set_xticks([k + 0.4 - width / 2 for k in range(len(keys))])
    axes[-1].set_xticklabels([label(k).replace(" ", "\n") for k in keys])
    axes[0].legend()
    fig.suptitle(f"{record['cell']}, {record['stages']} stages, run {record['run_id']}")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def write(record: dict, report: Path, plot_path: Path | None) -> None:
    if plot_path is not None and compared_steps(record):
        plot(record, plot_path)
    else:
        plot_path = None
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render(record, plot_path))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tracepi.chain_report", description=__doc__.splitlines()[0])
    parser.add_argument("record", help="build/runs/<run-id>/record.json of a tracepi chain run")
    parser.add_argument("report", help="the markdown report to write")
    parser.add_argument("plot", nargs="?", help="the PNG to write (default: chain.png beside the record)")
    a = parser.parse_args(argv)
    try:
        record = json.loads(Path(a.record).read_text())
    except (OSError, ValueError) as error:
        print(f"chain_report: {a.record}: {error}", file=sys.stderr)
        return 2
    write(record, Path(a.report), Path(a.plot) if a.plot else Path(a.record).parent / "chain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
