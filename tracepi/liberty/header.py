"""What the project takes from the kit's shipped Liberty and LEF: never a table's values.

From the Liberty header (everything before the first `cell (`): units,
nominal conditions, `voltage_map`, the measurement thresholds and the table
templates. From one cell's group: the index of its delay tables, its pins and
output functions. Attribute meanings follow the Liberty Reference Manual,
"Library Group Description and Syntax" (units, thresholds, templates) and
"Pin Group Description and Syntax" (`direction`, `function`).
"""

from __future__ import annotations

import functools
import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .parse import Group, LibertyError, parse, parse_group

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = ("TT", "FF", "SS")
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(
    f"{kind}_{edge}"
    for kind in (
        "input_threshold_pct",
        "output_threshold_pct",
        "slew_lower_threshold_pct",
        "slew_upper_threshold_pct",
    )
    for edge in ("rise", "fall")
)
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_CELL_LINE = re.compile(r"^[ \t]*cell[ \t]*\(", re.MULTILINE)
_CELL_NAME = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^\s")]+)"?[ \t]*\)', re.MULTILINE)
_KIT_LIB = re.compile(
    r"^asap7sc7p5t_(?P<family>[A-Za-z0-9]+)_(?P<vt>[A-Z]+)_(?P<corner>[A-Z]+)_nldm_(?P<stamp>\w+)\.lib(?:\.gz)?$"
)


@dataclass(frozen=True)
class Template:
    name: str
    kind: str  # lu_table_template or power_lut_template
    variables: list[str]
    indices: list[list[float]]


@dataclass(frozen=True)
class Header:
    path: str
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    voltage_map: dict[str, float]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    templates: dict[str, Template]


@dataclass(frozen=True)
class CellIndex:
    path: str
    cell: str
    template: str
    index_1: list[float]
    index_2: list[float]
    pins: dict[str, str]  # pin name -> direction
    functions: dict[str, str]  # output pin name -> function
    state_functions: dict[str, str]  # output pin without `function` (clock gates) -> state_function


def _open(path: Path):
    opener = gzip.open if path.name.endswith(".gz") else open
    return opener(path, "rt", encoding="utf-8")


def _read_text(path: str | os.PathLike) -> str:
    """The file's text, gunzipped if its name ends in .gz."""
    try:
        with _open(Path(path)) as f:
            return f.read()
    except (OSError, EOFError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read Liberty: {e}") from e


def _read_head(path: str | os.PathLike) -> tuple[str, bool]:
    """The text before the first `cell (` line, and whether such a line was found."""
    lines = []
    try:
        with _open(Path(path)) as f:
            for line in f:
                if _CELL_LINE.match(line):
                    return "".join(lines), True
                lines.append(line)
    except (OSError, EOFError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read Liberty: {e}") from e
    return "".join(lines), False


def _number(text: str, where: str, name: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: `{name}` is not a number: {text!r}") from None


def _index(text: str, where: str, name: str) -> list[float]:
    parts = [p.strip() for p in text.split(",")]
    if not parts or any(p == "" for p in parts):
        raise LibertyError(f"{where}: `{name}` is empty or has an empty entry: {text!r}")
    return [_number(p, where, name) for p in parts]


def _one_index(group: Group, name: str) -> list[float]:
    """index_N of a template or table: exactly one occurrence of one quoted list."""
    occurrences = group.complex(name)
    if len(occurrences) != 1 or len(occurrences[0]) != 1:
        raise LibertyError(f"{group.where()}: `{name}` must appear once with one quoted list")
    return _index(occurrences[0][0], group.where(), name)


def _template(group: Group) -> Template:
    if len(group.args) != 1:
        raise LibertyError(f"{group.where()}: a template needs exactly one name")
    variables, indices = [], []
    n = 1
    while group.has(f"variable_{n}"):
        variables.append(group.simple(f"variable_{n}"))
        indices.append(_one_index(group, f"index_{n}"))
        n += 1
    if not variables:
        raise LibertyError(f"{group.where()}: missing attribute `variable_1`")
    if group.has(f"index_{n}"):
        raise LibertyError(f"{group.where()}: `index_{n}` has no `variable_{n}`")
    return Template(group.args[0], group.kind, variables, indices)


def read_header(path: str | os.PathLike) -> Header:
    """Read the library-level attributes and templates of a Liberty file."""
    path = str(path)
    text, cut = _read_head(path)
    # Cut before a cell, the library group is still open; a file without cells closes it.
    root = parse(text, path, 1, unclosed=1 if cut else 0)
    libraries = root.subgroups("library")
    if len(libraries) != 1 or len(root.groups) != 1 or root.simple_attrs or root.complex_attrs:
        raise LibertyError(f"{path}: expected exactly one `library` group, found {[g.kind for g in root.groups]}")
    lib = libraries[0]
    if len(lib.args) != 1:
        raise LibertyError(f"{lib.where()}: a library needs exactly one name")
    where = f"{path}: library ({', '.join(lib.args)})"

    def num(name: str) -> float:
        return _number(lib.simple(name), where, name)

    cap = lib.complex("capacitive_load_unit")
    if len(cap) != 1 or len(cap[0]) != 2:
        raise LibertyError(f"{where}: `capacitive_load_unit` must appear once as (number, unit)")
    voltage_map: dict[str, float] = {}
    for args in lib.complex("voltage_map"):
        if len(args) != 2:
            raise LibertyError(f"{where}: `voltage_map` must be (name, voltage), found {args}")
        if args[0] in voltage_map:
            raise LibertyError(f"{where}: `voltage_map` names {args[0]} twice")
        voltage_map[args[0]] = _number(args[1], where, "voltage_map")
    templates: dict[str, Template] = {}
    for group in lib.groups:
        if group.kind in TEMPLATE_KINDS:
            t = _template(group)
            if t.name in templates:
                raise LibertyError(f"{group.where()}: template {t.name} is defined twice")
            templates[t.name] = t
    if not templates:
        raise LibertyError(f"{where}: missing attribute `lu_table_template` (no templates)")
    return Header(
        path=path,
        library=lib.args[0],
        **{name: lib.simple(name) for name in UNITS},
        capacitive_load_unit=(_number(cap[0][0], where, "capacitive_load_unit"), cap[0][1]),
        nom_voltage=num("nom_voltage"),
        nom_temperature=num("nom_temperature"),
        nom_process=num("nom_process"),
        voltage_map=voltage_map,
        thresholds={name: num(name) for name in THRESHOLDS},
        slew_derate_from_library=num("slew_derate_from_library"),
        templates=templates,
    )


def _cell_group(path: str, cell: str) -> Group:
    """Parse the group of `cell`, reading the file only up to the next cell."""
    start = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)')
    lines: list[str] = []
    first = 0
    try:
        with _open(Path(path)) as f:
            for number, line in enumerate(f, 1):
                if first:
                    if _CELL_LINE.match(line):
                        break
                    lines.append(line)
                elif start.match(line):
                    first = number
                    lines.append(line)
    except (OSError, EOFError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read Liberty: {e}") from e
    if not first:
        raise LibertyError(f"{path}: no cell {cell}")
    return parse_group("".join(lines), path, first)


def cell_index(path: str | os.PathLike, cell: str) -> CellIndex:
    """The delay-table index, pins and output functions of one cell."""
    return cell_index_of(_cell_group(str(path), cell), str(path), cell)


def cell_index_of(group: Group, path: str, cell: str) -> CellIndex:
    """cell_index for an already parsed `cell` group."""
    tables = [g for g in group.walk() if g.kind in DELAY_TABLES]
    first = next((g for g in tables if g.kind in ("cell_rise", "cell_fall")), None)
    if first is None:
        raise LibertyError(f"{path}: cell {cell} has no cell_rise or cell_fall table")

    def shape(table: Group) -> tuple[str, list[float], list[float]]:
        if len(table.args) != 1:
            raise LibertyError(f"{table.where()}: a table needs exactly one template name")
        return table.args[0], _one_index(table, "index_1"), _one_index(table, "index_2")

    template, index_1, index_2 = shape(first)
    for table in tables:
        if shape(table) != (template, index_1, index_2):
            raise LibertyError(
                f"{table.where()}: cell {cell} has delay tables of different template or index "
                f"(first {first.kind} at line {first.line} uses {template})"
            )
    for kind in ("bus", "bundle"):
        if group.subgroups(kind):
            raise LibertyError(f"{group.where()}: cell {cell} has `{kind}` pins, which are not read")
    pins: dict[str, str] = {}
    functions: dict[str, str] = {}
    state_functions: dict[str, str] = {}
    for pin in group.subgroups("pin"):
        if len(pin.args) != 1:
            raise LibertyError(f"{pin.where()}: a pin needs exactly one name")
        name = pin.args[0]
        if name in pins:
            raise LibertyError(f"{pin.where()}: cell {cell} has pin {name} twice")
        pins[name] = pin.simple("direction")
        if pins[name] != "output":
            continue
        # An integrated clock gate's output has a `state_function` in place of
        # `function` (Liberty Reference Manual, "Pin Group Description and Syntax").
        if pin.has("function") or not pin.has("state_function"):
            functions[name] = pin.simple("function")
        else:
            state_functions[name] = pin.simple("state_function")
    if not pins:
        raise LibertyError(f"{group.where()}: cell {cell} has no pins")
    return CellIndex(path, cell, template, index_1, index_2, pins, functions, state_functions)


@functools.lru_cache(maxsize=None)
def _cells_in(path: str, mtime_ns: int, size: int) -> frozenset[str]:
    return frozenset(_CELL_NAME.findall(_read_text(path)))


def cells_in(path: str | os.PathLike) -> frozenset[str]:
    """Names of the cells a Liberty file holds (cached per process)."""
    st = os.stat(path)
    return _cells_in(str(path), st.st_mtime_ns, st.st_size)


def _flavour(flavour: str) -> str:
    if flavour not in FLAVOURS:
        raise LibertyError(f"unknown flavour {flavour!r}: expected one of {', '.join(FLAVOURS)}")
    return FLAVOURS[flavour]


def find_kit_lib(lib_dir: str | os.PathLike, flavour: str, corner: str, cell: str) -> str:
    """The shipped Liberty file of this flavour and corner that holds `cell`.

    Found by reading the cell names in every file of that flavour and corner.
    When several files of one family hold it, the newest date stamp wins.
    """
    vt = _flavour(flavour)
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner {corner!r}: expected one of {', '.join(CORNERS)}")
    lib_dir = Path(lib_dir)
    if not lib_dir.is_dir():
        raise LibertyError(f"Liberty directory {lib_dir} does not exist")
    candidates = []
    for entry in sorted(lib_dir.iterdir()):
        m = _KIT_LIB.match(entry.name)
        if m and m["vt"] == vt and m["corner"] == corner:
            candidates.append((m["family"], m["stamp"], entry))
    if not candidates:
        raise LibertyError(f"{lib_dir}: no Liberty files for flavour {flavour} ({vt}) corner {corner}")
    by_family: dict[str, list[tuple[str, Path]]] = {}
    for family, stamp, entry in candidates:
        if cell in cells_in(entry):
            by_family.setdefault(family, []).append((stamp, entry))
    if not by_family:
        raise LibertyError(f"{lib_dir}: no Liberty file of flavour {flavour} ({vt}) corner {corner} holds cell {cell}")
    if len(by_family) > 1:
        found = ", ".join(str(e) for hits in by_family.values() for _, e in hits)
        raise LibertyError(f"{lib_dir}: cell {cell} is held by files of several families: {found}")
    (hits,) = by_family.values()
    stamps = [s for s, _ in hits]
    if len(hits) > 1 and not all(s.isdigit() for s in stamps):
        raise LibertyError(f"{lib_dir}: cell {cell} is in several files without comparable date stamps: {hits}")
    newest = max(stamps)
    chosen = [e for s, e in hits if s == newest]
    if len(chosen) > 1:
        raise LibertyError(f"{lib_dir}: cell {cell} is in several files of the same date: {chosen}")
    return str(chosen[0])


def lef_area(lef_dir: str | os.PathLike, flavour: str, cell: str) -> float:
    """Area in um^2 of `cell`, from the SIZE of its MACRO in the flavour's cell LEF."""
    _flavour(flavour)
    lef_dir = Path(lef_dir)
    if not lef_dir.is_dir():
        raise LibertyError(f"LEF directory {lef_dir} does not exist")
    lefs = sorted(lef_dir.glob(f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
    if len(lefs) != 1:
        raise LibertyError(f"{lef_dir}: expected one cell LEF for flavour {flavour}, found {[str(p) for p in lefs]}")
    lef = lefs[0]
    try:
        text = lef.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{lef}: cannot read LEF: {e}") from e
    m = re.search(r"^[ \t]*MACRO[ \t]+" + re.escape(cell) + r"[ \t]*$(.*?)^[ \t]*END[ \t]+" + re.escape(cell) + r"\b",
                  text, re.MULTILINE | re.DOTALL)
    if m is None:
        raise LibertyError(f"{lef}: no MACRO {cell}")
    sizes = re.findall(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", m.group(1), re.MULTILINE)
    if len(sizes) != 1:
        raise LibertyError(f"{lef}: MACRO {cell} needs exactly one `SIZE w BY h ;`, found {len(sizes)}")
    w, h = (_number(v, f"{lef}: MACRO {cell}", "SIZE") for v in sizes[0])
    if w <= 0 or h <= 0:
        raise LibertyError(f"{lef}: MACRO {cell} has a non-positive SIZE {w} BY {h}")
    return w * h
