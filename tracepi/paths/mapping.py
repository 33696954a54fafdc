"""A design mapped by Yosys onto a Liberty library, and the proof that the mapped netlist equals the RTL.

Yosys runs the Tcl scripts beside this module and writes its whole log next to its output. The log is
read line by line: a warning, an error, an ABC failure or a run that did not reach its end fails the
step with the log's file and line. The proof reads the kit's Verilog model of every cell the netlist
uses, so the mapped side is the cells' own logic, not the library's `function` strings.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .. import kit, tool, verilog
from ..liberty import parse

HERE = Path(__file__).parent
MAP_SCRIPT = HERE / "map.tcl"
EQUIV_SCRIPT = HERE / "equiv.tcl"
ABC_WRAPPER = HERE / "abc.sh"

# ABC's scorr prints this on every network without flops; it says nothing of the design or library.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
# ABC's own complaints; its echo of each command it runs ("ABC: + ...") names files, not trouble
ABC_TROUBLE = re.compile(r"^ABC: (?!\+ ).*(error|cannot|fail)", re.IGNORECASE)
END_OF_SCRIPT = "End of script."
PROVEN = "Equivalence successfully proven!"

# the statements of a netlist written by write_verilog -noattr
NAME = r"(?:[A-Za-z_][\w$]*|\\\S+)"
NET = rf"{NAME}\s*(?:\[\d+(?::\d+)?\])?"
CONSTANT = r"\d+'[bhdo][0-9a-fA-FxXzZ_]+"
OPERAND = rf"(?:{NET}|{CONSTANT})"
EXPRESSION = rf"(?:{OPERAND}|\{{\s*{OPERAND}(?:\s*,\s*{OPERAND})*\s*\}})"
MODULE = re.compile(rf"module\s+({NAME})\s*\((.*)\)", re.DOTALL)
DECLARATION = re.compile(rf"(?:input|output|inout|wire)\s*(?:\[\d+:\d+\])?\s*{NAME}(?:\s*,\s*{NAME})*")
ASSIGN = re.compile(rf"assign\s+{EXPRESSION}\s*=\s*{EXPRESSION}", re.DOTALL)
# what a netlist holds that paths does not time
REGISTER = re.compile(r"\breg\b\s*(?:\[[^\]]*\]\s*)?([^;]+);")
ALWAYS = re.compile(r"\balways\s*@\s*(\*|\([^)]*\))")
OUTPUT = re.compile(rf"\boutput\s*(?:\[\d+:\d+\]\s*)?({NAME}(?:\s*,\s*{NAME})*)\s*;")
UNDRIVEN = r"\d+'[bhdo][xXzZ_]+"
ASSIGN_PARTS = re.compile(rf"\bassign\s+({EXPRESSION})\s*=\s*({EXPRESSION})\s*;")
INSTANCE_HEAD = re.compile(rf"^\s*({NAME})\s+{NAME}\s*\(", re.MULTILINE)
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\(\s*(\.\w+\s*\(\s*(?:{EXPRESSION})?\s*\)"
                      rf"(?:\s*,\s*\.\w+\s*\(\s*(?:{EXPRESSION})?\s*\))*)?\s*\)", re.DOTALL)


class PathsError(Exception):
    pass


def map_design(design: Path, top: str, liberty: Path, folder: Path) -> Path:
    """The netlist of `top` mapped onto `liberty`, written in `folder` with Yosys's log beside it."""
    design, liberty, folder = Path(design), Path(liberty), Path(folder)
    _check_file(design, "design")
    cells = library_cells(liberty)

    folder.mkdir(parents=True, exist_ok=True)
    mapped = folder / f"{top}_mapped.v"
    mapped.unlink(missing_ok=True)
    if not os.access(ABC_WRAPPER, os.X_OK):
        raise PathsError(f"{ABC_WRAPPER}: ABC's wrapper is missing or not executable")
    _run_yosys(MAP_SCRIPT, folder / f"{top}_map.log", f"mapping {design} onto {liberty}",
               TRACEPI_DESIGN=design, TRACEPI_TOP=top, TRACEPI_LIBERTY=liberty, TRACEPI_MAPPED=mapped,
               TRACEPI_ABC=ABC_WRAPPER)

    check_timeable(mapped, design, top)
    used = cells_used(mapped)
    foreign = sorted(set(used) - set(cells))
    if foreign:
        raise PathsError(f"{mapped}: cells not in {liberty}: {', '.join(foreign)}")
    return mapped


def check_timeable(mapped: Path, design: Path, top: str) -> None:
    """Fails naming what a mapped design holds that `paths` does not time: a flip-flop or latch, an output
    driven by a constant, or fewer than two gates."""
    text = _without_comments(Path(mapped).read_text(errors="replace"))
    registers = [name.strip().split()[0] for found in REGISTER.finditer(text) for name in found.group(1).split(",")]
    if registers:
        events = [found.group(1) for found in ALWAYS.finditer(text)]
        kind = "flip-flop" if any(re.search(r"\b(posedge|negedge)\b", event) for event in events) else "latch"
        held = ", ".join(f"always @{event}" for event in events) or "no always block"
        raise PathsError(f"{design}: design {top} cannot be timed by paths, which times combinational logic "
                         f"only: it holds {kind} {', '.join(registers)} ({held})")

    # Yosys ties internal nets that nothing reads to x (ks8's p1[1]); they carry no path and are left alone
    outputs = {name.strip() for found in OUTPUT.finditer(text) for name in found.group(1).split(",")}
    problems = []
    for found in ASSIGN_PARTS.finditer(text):
        target, source = (" ".join(found.group(k).split()) for k in (1, 2))
        names = {re.sub(r"\s*\[.*", "", operand.strip()) for operand in target.strip("{}").split(",")}
        if not re.search(CONSTANT, source) or not names & outputs:
            continue
        if re.fullmatch(UNDRIVEN, source):
            problems.append(f"output {target} is undriven ({source})")
        else:
            share = "a constant" if re.fullmatch(CONSTANT, source) else "in part a constant"
            problems.append(f"output {target} is {share} ({source})")
    gates = [found.group(1) for found in INSTANCE_HEAD.finditer(text) if found.group(1) not in ("module", "assign")]
    if len(gates) < 2:
        held = f"a single gate ({gates[0]})" if gates else "no gate"
        problems.append(f"it holds {held}, where OpenROAD needs two or more to place a design")
    if problems:
        raise PathsError(f"{design}: design {top} cannot be timed by paths: {'; '.join(problems)}")


def prove_equivalent(design: Path, top: str, mapped: Path, folder: Path) -> None:
    """Prove with Yosys that `mapped`, read with the kit's cell models, equals the RTL of `top`."""
    design, mapped, folder = Path(design), Path(mapped), Path(folder)
    _check_file(design, "design")
    used = cells_used(mapped)

    folder.mkdir(parents=True, exist_ok=True)
    models = folder / f"{top}_cells.v"
    models.write_text(cell_models(sorted(used), mapped))
    log = folder / f"{top}_equiv.log"
    _run_yosys(EQUIV_SCRIPT, log, f"proving {mapped} equal to {design}",
               TRACEPI_DESIGN=design, TRACEPI_TOP=top, TRACEPI_MODELS=models, TRACEPI_MAPPED=mapped)

    if PROVEN not in log.read_text(errors="replace"):
        raise PathsError(f"{log}: no `{PROVEN}` line: {mapped} is not proven equal to {design}")


def cells_used(mapped: Path) -> dict[str, int]:
    """{cell: instance count} of a netlist written by write_verilog; any other statement fails."""
    mapped = Path(mapped)
    _check_file(mapped, "mapped netlist")
    text = _without_comments(mapped.read_text(errors="replace"))

    used: dict[str, int] = {}
    modules = 0
    position, line = 0, 1
    for match in re.finditer(r"[^;]*;", text):
        statement = match.group(0)[:-1]
        start = line + statement[:len(statement) - len(statement.lstrip())].count("\n")
        line += match.group(0).count("\n")
        position = match.end()
        statement = statement.strip()
        if modules == 0:
            if not MODULE.fullmatch(statement):
                raise PathsError(f"{mapped}:{start}: expected `module`, found {statement[:60]!r}")
            modules = 1
            continue
        if DECLARATION.fullmatch(statement) or ASSIGN.fullmatch(statement):
            continue
        instance = INSTANCE.fullmatch(statement)
        if instance and instance.group(1) not in ("assign", "module", "endmodule"):
            used[instance.group(1)] = used.get(instance.group(1), 0) + 1
            continue
        if statement.startswith("assign"):
            raise PathsError(f"{mapped}:{start}: logic left unmapped: {statement[:60]!r}")
        raise PathsError(f"{mapped}:{start}: not a statement of a mapped netlist: {statement[:60]!r}")

    if modules == 0:
        raise PathsError(f"{mapped}: no module")
    if text[position:].strip() != "endmodule":
        raise PathsError(f"{mapped}:{line}: expected one `endmodule` at the end, found {text[position:].strip()[:60]!r}")
    return used


def library_cells(liberty: Path) -> list[str]:
    """The names of the cells of a Liberty library; a garbled library or one with no cell fails."""
    liberty = Path(liberty)
    _check_file(liberty, "library")
    try:
        root = parse.parse(liberty.read_text(errors="replace"), str(liberty))
    except parse.LibertyError as error:
        raise PathsError(str(error)) from None
    libraries = root.subgroups("library")
    if len(libraries) != 1:
        raise PathsError(f"{liberty}: holds {len(libraries)} `library` groups, not one")
    names = [cell.args[0] for cell in libraries[0].subgroups("cell") if cell.args]
    if not names:
        raise PathsError(f"{liberty}: holds no cell")
    return names


def cell_models(cells: list[str], mapped: Path) -> str:
    """The kit's Verilog models of `cells`, each module renamed to the cell's own flavour."""
    texts = []
    for cell in cells:
        try:
            text, _ = verilog.module_text(cell)
        except (verilog.VerilogError, kit.KitError, ValueError) as error:
            raise PathsError(f"{mapped}: cell {cell}: {error}") from None
        # drop the specify blocks: Yosys's parser refuses their `ifnone`, and the proof needs only the logic
        text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.DOTALL)
        texts.append(re.sub(r"^module \S+", f"module {cell}", text))
    return "\n\n".join(texts) + "\n"


def _without_comments(text: str) -> str:
    """Verilog text with its comments blanked, line breaks kept."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def _check_file(path: Path, what: str) -> None:
    if not path.is_file():
        raise PathsError(f"{path}: {what} not found")
    if path.stat().st_size == 0:
        raise PathsError(f"{path}: {what} is empty")


def _run_yosys(script: Path, log: Path, task: str, **inputs) -> None:
    log.unlink(missing_ok=True)
    # Yosys keeps its converted libraries in a cache under TMPDIR, shared by every run of the machine;
    # each run gets its own, so that two runs never race on one cache file.
    temporary = log.parent / "tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(temporary), **{name: str(value) for name, value in inputs.items()})
    try:
        run = tool.run(["yosys", "-q", "-l", str(log), "-c", str(script)], "yosys", log, tool.HANG_SECONDS,
                       env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                       text=True)
    except FileNotFoundError:
        raise PathsError(f"yosys: not found on PATH ({task})") from None
    except tool.ToolHang as error:
        raise PathsError(f"{error} ({task})") from None
    if not log.is_file():
        raise PathsError(f"{log}: Yosys wrote no log ({task}, exit {run.returncode}): {run.stderr.strip()[-200:]}")

    lines = log.read_text(errors="replace").splitlines()
    for number, text in enumerate(lines, 1):
        if text.strip() == ABC_COMBINATIONAL:
            continue
        if "Warning:" in text or "ERROR:" in text or ABC_TROUBLE.match(text):
            raise PathsError(f"{log}:{number}: {text.strip()} ({task})")
    if run.returncode != 0:
        raise PathsError(f"{log}:{len(lines)}: Yosys exited with {run.returncode} ({task})")
    if not any(text.startswith(END_OF_SCRIPT) for text in lines):
        raise PathsError(f"{log}:{len(lines)}: Yosys did not reach the end of {script.name} ({task})")
