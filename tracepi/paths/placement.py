"""A mapped netlist placed by OpenROAD on the ASAP7 platform, and the SPEF of its wire RC."""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from .mapping import PathsError
from .timing import check_file, run_tool

PLACE_SCRIPT = Path(__file__).parent / "place.tcl"
OPENROAD = ["openroad", "-threads", "1", "-exit", "-no_init", "-no_splash"]
TECH_LEF = "asap7_tech_1x_201209.lef"
CELL_LEF = "asap7sc7p5t_28_{flavour}_1x_220121a.lef"

# OpenROAD warnings that change neither the placement nor its RC, by message id, with the reason
HARMLESS: dict[str, str] = {}

D_NET = re.compile(r"^\*D_NET (\S+) ", re.MULTILINE)


def place(netlist, top: str, liberty, folder, flavour: str = "R") -> Path:
    """The SPEF of `top` placed in `folder`, with the DEF and OpenROAD's log beside it."""
    netlist, liberty, folder = Path(netlist), Path(liberty), Path(folder)
    platform = kit.lef_dir().parent
    inputs = {"TRACEPI_NETLIST": (netlist, "netlist"), "TRACEPI_LIBERTY": (liberty, "library"),
              "TRACEPI_TECH_LEF": (platform / "lef" / TECH_LEF, "technology LEF"),
              "TRACEPI_CELL_LEF": (platform / "lef" / CELL_LEF.format(flavour=kit.check_flavour(flavour)),
                                   "cell LEF"),
              "TRACEPI_MAKE_TRACKS": (platform / "openRoad" / "make_tracks.tcl", "track script"),
              "TRACEPI_SET_RC": (platform / "setRC.tcl", "layer RC script")}
    for path, what in inputs.values():
        check_file(path, what)

    folder.mkdir(parents=True, exist_ok=True)
    spef, layout = folder / f"{top}.spef", folder / f"{top}.def"
    for path in (spef, layout):
        path.unlink(missing_ok=True)
    run_tool(OPENROAD, PLACE_SCRIPT, folder / "place.log", harmless=HARMLESS, TRACEPI_TOP=top,
             TRACEPI_SPEF=spef, TRACEPI_DEF=layout, **{name: path for name, (path, _) in inputs.items()})
    check_file(layout, "DEF")
    spef_nets(spef)
    return spef


def spef_nets(spef) -> list:
    """The names of the SPEF's nets; a SPEF with none fails."""
    spef = Path(spef)
    check_file(spef, "SPEF")
    names = D_NET.findall(spef.read_text(errors="replace"))
    if not names:
        raise PathsError(f"{spef}: no *D_NET")
    return names
