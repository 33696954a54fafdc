"""The study's figures against supply and the error histograms, as a short report and PNG plots
(SDDS-NCL Design: Analysis of Supply Voltage Scaling, section 3.3 and Figure 4).

`python -m tracepi.study --run RID [--signoff build/signoff/NAME ...] [--plots build/plots]` prints the
report (markdown) of one sweep's run record; plots go under build/ and are never committed.
"""
from __future__ import annotations

import argparse
import csv
import json
import re
import sys
from pathlib import Path

from . import figures
from .units import vdd_name

# The name of a timing item of signoff's arcs check: cell/corner/kind/related-pin[@when][~sense]/edge,
# then /between for the point between grid points and /bendN for a sharp bend
ITEM_NAME = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>[^/@~-]+)-(?P<pin>[^/@~]+)"
                       r"(?:@(?P<when>[^/~]+))?(?:~(?P<sense>pos|neg|non))?/(?P<edge>rise|fall)"
                       r"(?P<between>/between)?(?:/bend(?P<bend>\d+))?$")
RECORD_KEYS = ("run_id", "command", "threshold_set", "wall_s", "options", "report")
BINS = [-10, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 10]


class StudyError(Exception):
    pass


def histogram(values: list[float]) -> list[tuple[str, int]]:
    """Counts of signed errors (%) in fixed bins; values past the outer edges go to open bins."""
    edges = BINS
    rows = [(f"< {edges[0]}", sum(v < edges[0] for v in values))]
    for a, b in zip(edges, edges[1:]):
        rows.append((f"[{a}, {b})", sum(a <= v < b for v in values)))
    rows.append((f">= {edges[-1]}", sum(v >= edges[-1] for v in values)))
    return rows


def text_histogram(title: str, values: list[float]) -> list[str]:
    if not values:
        return [f"{title}: no values"]
    L = [f"{title} ({len(values)} values, worst {max(values, key=abs):+.2f}%):", "", "```"]
    top = max(n for _, n in histogram(values)) or 1
    for label, n in histogram(values):
        if n:
            L.append(f"{label:>10} {n:5d} {'#' * max(1, round(40 * n / top))}")
    return L + ["```", ""]


def arc_items(report: dict, where: Path) -> list[dict]:
    """The timing items of signoff's arcs check, each with its arc's fields from its name.

    An item carries name, status, text, gate, table_ps and ngspice_ps; ngspice_ps is the least and
    the greatest time over the side states that signoff simulated for the item's arc, each taken at
    the first and at the last crossing of its thresholds. The arc, its `when`, its sense (only where two arcs share a name), the output edge and the
    point are only in the name. An item whose name or values cannot be read, or whose arc is named
    twice, is an error: it is never matched to a value of another item."""
    arcs = report.get("checks", {}).get("arcs")
    if not arcs or not isinstance(arcs.get("items"), list):
        raise StudyError(f"{where}: no items of signoff's arcs check")
    found, seen = [], {}
    for it in arcs["items"]:
        if "table_ps" not in it:
            continue
        m = ITEM_NAME.match(it.get("name", ""))
        if not m:
            raise StudyError(f"{where}: arcs item {it.get('name')!r}: its name does not give cell, corner, kind, arc and edge")
        values = it.get("ngspice_ps")
        if not (isinstance(values, list) and len(values) == 2 and all(isinstance(x, (int, float)) and x > 0 for x in values)):
            raise StudyError(f"{where}: arcs item {it['name']}: no ngspice time to pair its table with ({values!r}; {it.get('text', '')})")
        key = tuple(m.groupdict().values())
        if key in seen:
            raise StudyError(f"{where}: arcs items {seen[key]} and {it['name']} name one arc")
        seen[key] = it["name"]
        found.append(dict(m.groupdict(), name=it["name"], table_ps=float(it["table_ps"]),
                          least_ps=float(values[0]), greatest_ps=float(values[1])))
    return found


def signoff_errors(folder: Path) -> dict:
    """Signed errors (%) from one signoff run, by corner: each arcs item whose arc gave one ngspice
    time, table against it; the items whose times span several side states or crossings, apart (the
    report does not say which time is the arc's slowest side state); the reference tables (own_ps
    against kit_ps)."""
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise StudyError(f"{path}: no signoff report ({e})")
    out: dict = {"arcs": {}, "spans": {}, "reference": {}}
    for it in arc_items(report, path):
        if it["least_ps"] == it["greatest_ps"]:
            out["arcs"].setdefault(it["corner"], []).append(100 * (it["table_ps"] - it["least_ps"]) / it["least_ps"])
        else:
            out["spans"].setdefault(it["corner"], []).append(it)
    for f in sorted((folder / "models").glob("reference.*.csv")):
        corner = f.name[len("reference."):-len(".csv")]
        try:
            with open(f) as fh:
                out["reference"][corner] = [100 * (float(r["own_ps"]) - float(r["kit_ps"])) / float(r["kit_ps"])
                                            for r in csv.DictReader(fh)]
        except (KeyError, TypeError, ValueError, ZeroDivisionError) as e:
            raise StudyError(f"{f}: a row without numbers own_ps and kit_ps ({e!r})")
    return out


def span_lines(title: str, items: list[dict], named: int = 5) -> list[str]:
    """Where each table lies against the span of its own arc's ngspice times: how many inside, and
    how far beyond the nearer end the others are (the least their error can be)."""
    beyond = []
    for it in items:
        if it["table_ps"] < it["least_ps"]:
            beyond.append((100 * (it["table_ps"] - it["least_ps"]) / it["least_ps"], it["name"]))
        elif it["table_ps"] > it["greatest_ps"]:
            beyond.append((100 * (it["table_ps"] - it["greatest_ps"]) / it["greatest_ps"], it["name"]))
    L = [f"{title}: {len(items)} items, {len(items) - len(beyond)} tables inside their span, {len(beyond)} outside", ""]
    if beyond:
        L += text_histogram("Outside their span, table against the nearer end", [pct for pct, _ in beyond])
        L += [f"- {name}: {pct:+.2f}%" for pct, name in sorted(beyond, key=lambda b: -abs(b[0]))[:named]] + [""]
    return L


def run_summary(record: dict) -> list[str]:
    """What was written, each cell's last working step and floor, points, time, speed."""
    pts = record.get("points", [])
    run = sum(p["run"] for p in pts)
    cached = sum(p["cached"] for p in pts)
    failed = sum(p["failed"] for p in pts)
    wall = record["wall_s"]
    workers = record["options"]["workers"]
    ng = record.get("ngspice_s")
    L = ["## The run", "",
         f"- points run {run}, from the cache {cached}, failed {failed}; wall time {wall:.0f} s on {workers} workers; "
         f"{run / wall if wall else 0:.2f} points run a second",
         f"- summed ngspice session time {ng:.0f} s; wall time over (that / workers): {wall / (ng / workers):.2f}"
         if ng else "- summed ngspice session time: not recorded by this run"]
    written: dict = {}
    for c in record["report"].get("cells", []):
        written.setdefault((c["cell"], c["flavour"], c["corner"], c["thr"]), []).append(c["vdd"])
    L += ["", "| cell | flavour | corner | thresholds | steps written | lowest step written | floor (not written) |",
          "|---|---|---|---|---|---|---|"]
    floors = {(f["cell"], f["flavour"], f["corner"]): f for f in record.get("floors", [])}
    for (cell, fl, corner, thr), vs in sorted(written.items()):
        f = floors.get((cell, fl, corner))
        L.append(f"| {cell} | {fl} | {corner} | {thr} | {len(vs)}: {', '.join(vdd_name(v) for v in sorted(vs, reverse=True))} | "
                 f"{vdd_name(min(vs))} | {(vdd_name(f['floor']) + ': ' + f['reason'][:120]) if f else 'not reached'} |")
    if record.get("left_out"):
        L += ["", "Left out:", ""] + [f"- {x[4]} {x[0]} {x[1]} {vdd_name(x[2])} {x[3]}: {x[5][:200]}" for x in record["left_out"]]
    if record.get("failures"):
        L += ["", "Failures:", ""] + [f"- {a}: {b[:200]}" for a, b in record["failures"]]
    return L + [""]


SAME_COMMAND = ("corner", "cells", "vdd_step", "vdd_min", "thresholds")


def written_of(record: dict, flavours) -> list:
    return sorted((c["cell"], c["flavour"], c["corner"], c["thr"], c["vdd"]) for c in record["report"].get("cells", [])
                  if c["flavour"] in flavours)


def other_lines(record: dict, others: list[dict]) -> list[str]:
    """Other runs of this sweep's command, or of some of its flavours (such as the runs a flavour each that
    filled the cache this run was answered from): each one's points, time and speed, and what they add
    up to, and the cells and steps of its flavours that it wrote and this run did not, or the other way
    (a later version of the code may write what an earlier one left out). A run of other cells, corner,
    steps or thresholds, or of a flavour this run has not, is refused."""
    if not others:
        return []
    lines = ["## Other runs of this sweep", "",
             "| run | command | commit | points run | from the cache | failed | wall time (s) | workers | "
             "points run a second | wall time over (ngspice session time / workers) | written there, not here | "
             "written here, not there |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    total_run = total_wall = 0.0
    for other in others:
        differ = [k for k in SAME_COMMAND if record["options"].get(k) != other["options"].get(k)]
        flavours = other["options"].get("flavours", [])
        if not set(flavours) <= set(record["options"].get("flavours", [])):
            differ.append("flavours")
        if differ:
            raise StudyError(f"run {other['run_id']} is not a run of the sweep of {record['run_id']}: its "
                             f"{', '.join(differ)} differ")
        there, here = set(written_of(other, flavours)), set(written_of(record, flavours))
        only = [", ".join(f"{c[0]} {vdd_name(c[4])}" for c in sorted(x)) or "none" for x in (there - here, here - there)]
        pts = other.get("points", [])
        run, cached = sum(p["run"] for p in pts), sum(p["cached"] for p in pts)
        wall, workers, ng = other["wall_s"], other["options"]["workers"], other.get("ngspice_s")
        total_run, total_wall = total_run + run, total_wall + wall
        lines.append(f"| {other['run_id']} | `{other['command']}` | {other.get('commit', 'not recorded')} | {run} | "
                     f"{cached} | {sum(p['failed'] for p in pts)} | {wall:.0f} | {workers} | "
                     f"{run / wall if wall else 0:.2f} | {f'{wall / (ng / workers):.2f}' if ng else 'not recorded'} | "
                     f"{only[0]} | {only[1]} |")
    lines += ["", f"Together: {total_run:.0f} points run in {total_wall:.0f} s of wall time, "
              f"{total_run / total_wall if total_wall else 0:.2f} points run a second.", ""]
    return lines


def render(record: dict, signoff_dirs: list[Path], others: list[dict] = ()) -> str:
    rid = record["run_id"]
    cells = record["report"].get("cells", [])
    L = [f"# Supply scaling of the study cells (run {rid})", "",
         f"Generated by `python -m tracepi.study` (tracepi/study.py) from the run record of `{rid}`.",
         f"Command: `{record['command']}`; threshold set `{record['threshold_set']}`.", "",
         "Figures at the reference point of each table (slew index 4, which follows k(V); load index 4): "
         "delay and transition in ps, leakage in pW, energy per operation (EPO) in fJ, LDP in pW ps, EDP in "
         "fJ ps; `norm` is the ratio to nominal.", ""]
    L += run_summary(record)
    L += other_lines(record, list(others))
    groups: dict = {}
    for c in cells:
        groups.setdefault((c["cell"], c["flavour"], c["corner"], c["thr"]), {})[c["vdd"]] = c["figures"]
    for (cell, fl, corner, thr), series in sorted(groups.items()):
        n = figures.normalise(series)
        L += [f"## {cell} ({fl}, {corner}, {thr})", "",
              "| step | transition | delay | delay norm | leakage | leakage norm | EPO | EPO norm | LDP | EDP | EDP norm |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for v in sorted(n["steps"], reverse=True):
            f = n["steps"][v]
            L.append(f"| {vdd_name(v)} | {f['transition_ps']:.4g} | {f['delay_ps']:.4g} | {f['delay_ps_norm']:.3f} | "
                     f"{f['leakage_pw']:.4g} | {f['leakage_pw_norm']:.3f} | {f['epo_fj']:.4g} | {f['epo_fj_norm']:.3f} | "
                     f"{f['ldp']:.4g} | {f['edp']:.4g} | {f['edp_norm']:.3f} |")
        L += ["", f"Least EDP at {vdd_name(n['least_edp_vdd'])} V.", ""]
    for f in record.get("floors", []):
        L.append(f"- floor of {f['cell']} ({f['flavour']}, {f['corner']}): {vdd_name(f['floor'])} V, last working step "
                 f"{vdd_name(f['last_working']) if f['last_working'] else 'none'}: {f['reason'][:200]}")
    L += ["", "## Error histograms", ""]
    by: dict = {}
    for c in cells:
        by.setdefault((c["flavour"], c["corner"], c["vdd"], c["thr"]), []).extend(c.get("unseen_errors", []))
    for (fl, corner, v, thr), vals in sorted(by.items()):
        L += text_histogram(f"Unseen points, table against ngspice, {fl} {corner} {vdd_name(v)} {thr} (run {rid})", vals)
    for d in signoff_dirs:
        se = signoff_errors(d)
        for corner, vals in sorted(se["arcs"].items()):
            L += text_histogram(f"signoff arcs items with one ngspice time, table against it, corner {corner} "
                                f"(signoff configuration {d.name})", vals)
        for corner, items in sorted(se["spans"].items()):
            L += span_lines(f"signoff arcs items whose ngspice times span several side states or crossings, corner "
                            f"{corner} (signoff configuration {d.name})", items)
        for corner, vals in sorted(se["reference"].items()):
            L += text_histogram(f"signoff reference, own table against the kit's, corner {corner} "
                                f"(signoff configuration {d.name})", vals)
    return "\n".join(L) + "\n"


def plots(record: dict, folder: Path) -> list[Path]:
    """Delay, EPO and EDP against supply per cell, like the study's Figure 4."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder.mkdir(parents=True, exist_ok=True)
    groups: dict = {}
    for c in record["report"].get("cells", []):
        groups.setdefault((c["cell"], c["flavour"], c["corner"], c["thr"]), {})[c["vdd"]] = c["figures"]
    out = []
    for (cell, fl, corner, thr), series in sorted(groups.items()):
        vs = sorted(series)
        fig, axes = plt.subplots(1, 3, figsize=(11, 3.2))
        for ax, key, label in zip(axes, ("delay_ps", "epo_fj", "edp"), ("delay (ps)", "EPO (fJ)", "EDP (fJ ps)")):
            ax.plot(vs, [series[v][key] for v in vs], "o-")
            ax.set_xlabel("VDD (V)")
            ax.set_ylabel(label)
            ax.grid(True, alpha=0.3)
        fig.suptitle(f"{cell} {fl} {corner} {thr} (run {record['run_id']})", fontsize=9)
        fig.tight_layout()
        p = folder / f"{cell}_{corner}_{thr}.png"
        fig.savefig(p, dpi=90)
        plt.close(fig)
        out.append(p)
    return out


def load_record(runs: Path, run_id: str) -> dict:
    """A completed run's record; a run that is missing, unfinished or garbled is an error naming it."""
    folder = runs / run_id
    if not folder.is_dir():
        raise StudyError(f"run {run_id}: no folder {folder}")
    path = folder / "record.json"
    if not path.is_file():
        raise StudyError(f"run {run_id} is unfinished: {path} is missing (a sweep writes it when it completes)")
    try:
        record = json.loads(path.read_text())
    except ValueError as e:
        raise StudyError(f"run {run_id}: {path} is not JSON ({e})")
    missing = [k for k in RECORD_KEYS if k not in record]
    if missing:
        raise StudyError(f"run {run_id}: {path} has no {', '.join(missing)}")
    return record


def newest_run(runs: Path) -> str:
    done = sorted(d.name for d in runs.iterdir() if (d / "record.json").is_file()) if runs.is_dir() else []
    if not done:
        raise StudyError(f"no completed run under {runs}")
    return done[-1]


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m tracepi.study")
    p.add_argument("--build", default="build")
    p.add_argument("--run", action="append", help="run id (default: the newest sweep); may repeat")
    p.add_argument("--signoff", action="append", default=[], help="a signoff output folder (build/signoff/NAME)")
    p.add_argument("--plots", help="folder for PNG plots (under build/)")
    p.add_argument("--other", action="append", default=[],
                   help="another run of the sweep's command or of some of its flavours (such as those that filled "
                        "the cache the run was answered from), summarised after the run's own figures; needs one "
                        "--run; may repeat")
    a = p.parse_args(argv)
    runs = Path(a.build) / "runs"
    try:
        rids = a.run or [newest_run(runs)]
        if a.other and len(rids) != 1:
            raise StudyError("--other needs exactly one --run")
        records = [load_record(runs, rid) for rid in rids]
        others = [load_record(runs, rid) for rid in a.other]
        texts = [render(record, [Path(x) for x in a.signoff], others) for record in records]
    except StudyError as e:
        print(f"python -m tracepi.study: {e}", file=sys.stderr)
        return 1
    for record, text in zip(records, texts):
        sys.stdout.write(text)
        if a.plots:
            for f in plots(record, Path(a.plots)):
                print(f"plot: {f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
