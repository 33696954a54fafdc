"""OpenROAD placement of the test chain, its SPEF, and the reading of a tool's log."""
import re
from pathlib import Path

import pytest

from tracepi import kit
from tracepi.paths import placement, timing
from tracepi.paths.mapping import PathsError

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sta_cells.lib"
NETLIST = CASES / "chain.v"
NETS = ["a", "b", "c", "n1", "n2", "n3", "y", "z"]


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    return placement.place(NETLIST, "chain", LIBRARY, tmp_path_factory.mktemp("chain"))


def test_spef_holds_every_net_of_the_chain(placed):
    assert sorted(placement.spef_nets(placed)) == NETS
    assert placed.with_suffix(".def").stat().st_size > 0


def test_every_net_has_wire_capacitance(placed):
    totals = re.findall(r"^\*D_NET (\S+) (\S+)$", placed.read_text(), re.MULTILINE)
    assert sorted(name for name, _ in totals) == NETS
    assert all(float(total) > 0 for _, total in totals)


def test_spef_uses_the_platform_units(placed):
    text = placed.read_text()
    for line in ("*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM"):
        assert line in text.splitlines()


def test_placement_is_the_same_on_a_second_run(placed, tmp_path):
    again = placement.place(NETLIST, "chain", LIBRARY, tmp_path)
    assert again.read_text() == placed.read_text()
    assert again.with_suffix(".def").read_text() == placed.with_suffix(".def").read_text()


def test_placement_does_not_depend_on_the_library_numbers(placed, tmp_path):
    slower = tmp_path / "slower.lib"
    slower.write_text(re.sub(r"values \((.*?)\);", lambda table: "values (%s);" % re.sub(
        r"\d+\.\d+", lambda number: f"{2 * float(number.group(0)):.2f}", table.group(1)),
        LIBRARY.read_text(), flags=re.DOTALL))
    assert slower.read_text() != LIBRARY.read_text()
    again = placement.place(NETLIST, "chain", slower, tmp_path / "run")
    assert again.read_text() == placed.read_text()


def test_log_holds_no_warning(placed):
    log = (placed.parent / "place.log").read_text()
    assert not re.search(r"\[(WARNING|ERROR) |^(Warning|Error)", log, re.MULTILINE)


@pytest.mark.parametrize("kind", ["netlist", "library"])
def test_missing_input_fails_naming_it(tmp_path, kind):
    files = {"netlist": NETLIST, "library": LIBRARY}
    files[kind] = tmp_path / f"nothere.{kind}"
    with pytest.raises(PathsError, match=re.escape(f"{files[kind]}: {kind} not found")):
        placement.place(files["netlist"], "chain", files["library"], tmp_path / "run")


@pytest.mark.parametrize("kind, cut", [("netlist", ".Y(n2)"), ("library", "timing_sense")])
def test_garbled_input_fails_naming_it(tmp_path, kind, cut):
    files = {"netlist": NETLIST, "library": LIBRARY}
    text = files[kind].read_text()
    files[kind] = tmp_path / f"garbled_{files[kind].name}"
    files[kind].write_text(text[:text.index(cut)])
    with pytest.raises(PathsError, match=re.escape(str(files[kind]))):
        placement.place(files["netlist"], "chain", files["library"], tmp_path / "run")


def test_wrong_top_fails(tmp_path):
    with pytest.raises(PathsError, match="openroad"):
        placement.place(NETLIST, "nokit", LIBRARY, tmp_path)


def test_missing_platform_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match=re.escape(str(tmp_path / "nokit"))):
        placement.place(NETLIST, "chain", LIBRARY, tmp_path / "run")


def test_spef_with_no_net_fails(tmp_path):
    spef = tmp_path / "empty.spef"
    spef.write_text('*SPEF "ieee 1481-1999"\n*DESIGN "chain"\n')
    with pytest.raises(PathsError, match=re.escape(f"{spef}: no *D_NET")):
        placement.spef_nets(spef)


# the log of a tool, read by run_tool

def fake_tool(folder: Path, *lines: str, exit_code: int = 0) -> Path:
    script = folder / "fake.sh"
    script.write_text("".join(f"echo '{line}'\n" for line in lines) + f"exit {exit_code}\n")
    return script


def test_an_unknown_warning_fails_naming_the_file_being_read(tmp_path):
    script = fake_tool(tmp_path, "tracepi step: read_lef cells.lef", "[WARNING ODB-0123] odd pin",
                       "tracepi step: done")
    with pytest.raises(PathsError, match=re.escape("cells.lef: [WARNING ODB-0123] odd pin (sh, read_lef;")):
        timing.run_tool(["sh"], script, tmp_path / "fake.log")


def test_a_listed_warning_passes_and_an_error_never_does(tmp_path):
    harmless = {"ODB-0123": "a reason"}
    script = fake_tool(tmp_path, "tracepi step: read_lef cells.lef", "[WARNING ODB-0123] odd pin",
                       "tracepi step: done")
    timing.run_tool(["sh"], script, tmp_path / "fake.log", harmless=harmless)
    script = fake_tool(tmp_path, "tracepi step: read_lef cells.lef", "[ERROR ODB-0123] odd pin",
                       "tracepi step: done")
    with pytest.raises(PathsError, match=re.escape("[ERROR ODB-0123]")):
        timing.run_tool(["sh"], script, tmp_path / "fake.log", harmless=harmless)


@pytest.mark.parametrize("lines, exit_code", [(("tracepi step: done",), 1),
                                              (("tracepi step: read_lef cells.lef",), 0)])
def test_a_run_that_exits_non_zero_or_stops_early_fails(tmp_path, lines, exit_code):
    script = fake_tool(tmp_path, *lines, exit_code=exit_code)
    with pytest.raises(PathsError, match=f"sh stopped in .* with exit {exit_code}"):
        timing.run_tool(["sh"], script, tmp_path / "fake.log")


def test_missing_openroad_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathsError, match="openroad: not found on PATH"):
        placement.place(NETLIST, "chain", LIBRARY, tmp_path / "run")
