"""Access to the ASAP7 kit on this machine: netlists, device models, shipped Liberty, LEF, Verilog.

Nothing of the kit is committed: a cell's subcircuit is copied into the run folder at run time
(architecture, section 3). A missing file is an error naming the path and what was looked for.
"""
from __future__ import annotations

import os
import re
from functools import lru_cache
from pathlib import Path

FLAVOURS = ("R", "L", "SL")
CORNERS = ("TT", "FF", "SS")


class KitError(Exception):
    """A kit file or a cell that is not there, named with the path and what was looked for."""


def _env_dir(var: str, sub: str) -> Path:
    root = os.environ.get(var)
    if not root:
        raise KitError(f"${var} is not set; looked for {sub} under it")
    path = Path(root) / sub
    if not path.exists():
        raise KitError(f"{path} does not exist (looked for {sub} under ${var})")
    return path


def kit_dir(kit: str = "asap7") -> Path:
    return _env_dir("PDK_ROOT", kit)


def check_flavour(flavour: str) -> str:
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour!r}; ASAP7 cells come in {', '.join(FLAVOURS)}")
    return flavour


def check_corner(corner: str) -> str:
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; the kit's models are {', '.join(CORNERS)}")
    return corner


def netlist_path(flavour: str) -> Path:
    path = kit_dir() / "netlist" / f"asap7sc7p5t_28_{check_flavour(flavour)}.sp"
    if not path.is_file():
        raise KitError(f"{path}: the kit netlist of flavour {flavour} is missing")
    return path


def model_path(corner: str) -> Path:
    path = kit_dir() / "models" / "ngspice" / f"7nm_{check_corner(corner)}.pm"
    if not path.is_file():
        raise KitError(f"{path}: the device models of corner {corner} are missing")
    return path


def osdi_path() -> Path:
    path = kit_dir() / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise KitError(f"{path}: the compiled BSIM-CMG model is missing")
    return path


def lib_dir() -> Path:
    return _env_dir("FLOW_HOME", "platforms/asap7/lib/NLDM")


def lef_dir() -> Path:
    return _env_dir("FLOW_HOME", "platforms/asap7/lef")


def verilog_dir() -> Path:
    return _env_dir("FLOW_HOME", "platforms/asap7/verilog/stdcell")


def full_name(base: str, flavour: str) -> str:
    """The kit's full cell name: AOI22xp5 and R give AOI22xp5_ASAP7_75t_R."""
    return f"{base}_ASAP7_75t_{check_flavour(flavour)}"


def read_cell_list(path: str | Path) -> list[str]:
    """Base names, one a line; '#' starts a comment. An empty list is an error."""
    p = Path(path)
    if not p.is_file():
        raise KitError(f"{p}: cell list not found")
    names = []
    for n, line in enumerate(p.read_text().splitlines(), 1):
        word = line.split("#", 1)[0].strip()
        if not word:
            continue
        if not re.fullmatch(r"[A-Za-z0-9_]+", word):
            raise KitError(f"{p}:{n}: not a cell base name: {line!r}")
        names.append(word)
    if not names:
        raise KitError(f"{p}: lists no cell")
    return names


@lru_cache(maxsize=4)
def _netlist_blocks(path: str) -> dict[str, list[str]]:
    """Every .subckt of a kit netlist, by name, as its lines (continuations kept)."""
    blocks: dict[str, list[str]] = {}
    current = None
    with open(path) as f:
        for line in f:
            low = line.lstrip().lower()
            if low.startswith(".subckt"):
                current = line.split()[1]
                blocks[current] = []
            if current is not None:
                blocks[current].append(line.rstrip("\n"))
                if low.startswith(".ends"):
                    current = None
    return blocks


def subckt_ports(flavour: str, cell: str) -> list[str]:
    blocks = _netlist_blocks(str(netlist_path(flavour)))
    if cell not in blocks:
        raise KitError(f"{netlist_path(flavour)}: no .subckt {cell}")
    return blocks[cell][0].split()[2:]


RESISTOR_FLOOR = 1e-3   # ohm: see cell_netlist


def cell_netlist(flavour: str, cell: str, resistor_floor: float | None = None) -> str:
    """The cell's .subckt and its PM_<cell>%* children, ready for ngspice with the OSDI model.

    Each transistor M... becomes NM... (an OSDI instance must start with N); W= is dropped (BSIM-CMG
    sizes by nfin); the extractor's $X=/$Y= coordinates are dropped.

    With resistor_floor, extracted resistors below it are raised to it; every deck asks for this. The
    kit has resistors of 10 micro-ohm (BUFx4, FAx1 and over half of the R cells) whose conductance
    (1e5 S) rounds the supply current of a DC operating point by tens of pA, and keeps the operating
    points of FAx1 (DC and the start of every transient) from converging at all. At 1 milliohm the
    drop at the cells' currents (under 1 mA) is under 1 uV. signoff simulates the kit's netlist as it
    is; its arcs check is the comparison of the two.
    """
    path = netlist_path(flavour)
    blocks = _netlist_blocks(str(path))
    if cell not in blocks:
        raise KitError(f"{path}: no .subckt {cell}")
    names = sorted(n for n in blocks if n.startswith(f"PM_{cell}%")) + [cell]
    out = []
    for name in names:
        for line in blocks[name]:
            line = re.sub(r"\s\$[XY]=\S+", "", line)
            if re.match(r"^M\S*\s", line):
                line = "N" + line
                line = re.sub(r"\s[Ww]=\S+", "", line)
            if line.strip() == "+":
                continue
            if resistor_floor is not None:
                line = _floor_resistor(line, resistor_floor)
            out.append(line)
    return "\n".join(out) + "\n"


_RES = re.compile(r"^([Rr]\S*\s+\S+\s+\S+\s+)([-+0-9.eE]+)(\s.*)?$")


def _floor_resistor(line: str, floor: float) -> str:
    m = _RES.match(line)
    if not m or float(m.group(2)) >= floor:
        return line
    return f"{m.group(1)}{floor:g}{m.group(3) or ''}"


def spiceinit_text() -> str:
    return f"osdi {osdi_path()}\nset num_threads=1\n"
