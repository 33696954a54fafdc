"""The adder, its mapping by Yosys onto the mapping cells, and the proof that the mapping equals the RTL."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tracepi import kit
from tracepi.paths import mapping

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]
KS8 = CASES / "ks8.v"
LIBRARY = CASES / "mapping_cells.lib"
MAPPING_CELLS = {kit.full_name(base, "R") for base in kit.read_cell_list(ROOT / "cells" / "mapping.txt")}
HANG_SECONDS = 300     # fails a hung test; no result depends on it

REFERENCE = """module reference (input [7:0] a, input [7:0] b, input cin, output [7:0] sum, output cout);
  assign {cout, sum} = a + b + cin;
endmodule
"""


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return mapping.map_design(KS8, "ks8", LIBRARY, tmp_path_factory.mktemp("map"))


def adder_proof(design: Path, folder: Path) -> subprocess.CompletedProcess:
    reference = folder / "reference.v"
    reference.write_text(REFERENCE)
    script = (f"read_verilog {design} {reference}; proc; "
              "miter -equiv -flatten -make_outputs ks8 reference miter; hierarchy -top miter; "
              "sat -verify -prove trigger 0 miter")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)


def one_gate_changed(netlist: Path, folder: Path, cell: str, into: str) -> Path:
    text = netlist.read_text()
    first = re.search(rf"^  {cell}_ASAP7_75t_R ", text, re.MULTILINE)
    assert first, f"{netlist} holds no {cell}"
    copy = folder / "changed.v"
    copy.write_text(text[:first.start()] + f"  {into}_ASAP7_75t_R " + text[first.end():])
    return copy


def library_without(cells: str, folder: Path) -> Path:
    """A copy of the test library without the cells named, separated by commas."""
    text = LIBRARY.read_text()
    for cell in cells.split(","):
        start = text.index(f"  cell ({cell}) {{")
        end = text.index("\n  cell (", start + 1) + 1
        text = text[:start] + text[end:]
    copy = folder / f"without_{cells.replace(',', '_')}.lib"
    copy.write_text(text)
    return copy


# the adder

def test_ks8_is_an_adder(tmp_path):
    proof = adder_proof(KS8, tmp_path)
    assert proof.returncode == 0, proof.stdout + proof.stderr


def test_adder_proof_fails_on_a_wrong_prefix_span(tmp_path):
    wrong = tmp_path / "ks8.v"
    text = KS8.read_text()
    assert "g2[i - 4]" in text
    wrong.write_text(text.replace("g2[i - 4]", "g2[i - 3]"))
    assert adder_proof(wrong, tmp_path).returncode != 0


# mapping

def test_test_library_holds_the_mapping_cells():
    assert set(mapping.library_cells(LIBRARY)) == MAPPING_CELLS
    assert "made up for the mapping tests" in LIBRARY.read_text().splitlines()[0].lower()


def test_ks8_maps_onto_the_mapping_cells_only(mapped):
    used = mapping.cells_used(mapped)
    assert used and set(used) <= MAPPING_CELLS
    assert (mapped.parent / "ks8_map.log").is_file()


@pytest.mark.parametrize("term", [None, "dumb"], ids=["TERM unset", "TERM dumb"])
def test_ks8_maps_whatever_TERM_is(tmp_path, monkeypatch, hang_guard, term):
    # Yosys's reused, pipe-driven ABC process deadlocked here with TERM unset or dumb
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    mapped = mapping.map_design(KS8, "ks8", LIBRARY, tmp_path / "map")
    assert set(mapping.cells_used(mapped)) <= MAPPING_CELLS


def test_abc_runs_afresh_for_each_call(mapped):
    # run from a script file, ABC echoes its command line; the reused process shows its prompt instead
    log = (mapped.parent / "ks8_map.log").read_text()
    assert log.count("Executing ABC pass") == 1
    assert log.count('ABC: ======== ABC command line "source <abc-temp-dir>/abc.script"') == 1
    assert "abc 01>" not in log


def test_the_proof_holds(mapped, tmp_path):
    mapping.prove_equivalent(KS8, "ks8", mapped, tmp_path)
    assert "Equivalence successfully proven!" in (tmp_path / "ks8_equiv.log").read_text()


def test_the_proof_reads_the_R_models_for_an_SL_netlist(mapped, tmp_path):
    netlist = tmp_path / "ks8_sl.v"
    netlist.write_text(mapped.read_text().replace("_ASAP7_75t_R ", "_ASAP7_75t_SL "))
    assert set(mapping.cells_used(netlist)) == {cell[:-1] + "SL" for cell in mapping.cells_used(mapped)}
    mapping.prove_equivalent(KS8, "ks8", netlist, tmp_path)


@pytest.mark.parametrize("cell, into", [("XOR2xp5", "XNOR2xp5"), ("XNOR2xp5", "XOR2xp5")])
def test_the_proof_fails_with_one_gate_changed(mapped, tmp_path, cell, into):
    changed = one_gate_changed(mapped, tmp_path, cell, into)
    with pytest.raises(mapping.PathsError, match="unproven"):
        mapping.prove_equivalent(KS8, "ks8", changed, tmp_path)


# ABC needs an inverter and a buffer: without INVx1, or without both buffers, it fails
@pytest.mark.parametrize("cell, term", [("INVx1_ASAP7_75t_R", "as it is"),
                                        ("BUFx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R", "as it is"),
                                        ("INVx1_ASAP7_75t_R", None)])
def test_abc_failure_fails_naming_the_log_line(tmp_path, monkeypatch, hang_guard, cell, term):
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    library = library_without(cell, tmp_path)
    with pytest.raises(mapping.PathsError, match=r"ks8_map\.log:\d+: (ERROR: ABC failed|ABC: .*cannot detect)") as failure:
        mapping.map_design(KS8, "ks8", library, tmp_path / "map")
    assert str(library) in str(failure.value)


def test_a_yosys_warning_fails_naming_the_log_line(tmp_path):
    design = tmp_path / "undeclared.v"
    design.write_text("module undeclared (input a, output y);\n  assign y = a & x;\nendmodule\n")
    with pytest.raises(mapping.PathsError, match=r"undeclared_map\.log:\d+: .*Warning: Identifier"):
        mapping.map_design(design, "undeclared", LIBRARY, tmp_path / "map")


# missing and garbled inputs

def test_missing_library_fails_naming_it(tmp_path):
    missing = tmp_path / "nokit.lib"
    with pytest.raises(mapping.PathsError, match=re.escape(str(missing))):
        mapping.map_design(KS8, "ks8", missing, tmp_path / "map")


@pytest.mark.parametrize("cut", [None, 3000])
def test_garbled_library_fails_naming_it(tmp_path, cut):
    if cut is None:
        library = CASES / "garbled.lib"
    else:
        library = tmp_path / "cut.lib"
        library.write_text(LIBRARY.read_text()[:cut])
    with pytest.raises(mapping.PathsError, match=re.escape(str(library))):
        mapping.map_design(KS8, "ks8", library, tmp_path / "map")


def test_library_with_no_cell_fails(tmp_path):
    library = tmp_path / "empty.lib"
    library.write_text('library (empty) {\n  time_unit : "1ps";\n}\n')
    with pytest.raises(mapping.PathsError, match="holds no cell"):
        mapping.map_design(KS8, "ks8", library, tmp_path / "map")


def test_missing_design_fails_naming_it(tmp_path):
    missing = tmp_path / "ks9.v"
    with pytest.raises(mapping.PathsError, match=re.escape(str(missing))):
        mapping.map_design(missing, "ks8", LIBRARY, tmp_path / "map")
    with pytest.raises(mapping.PathsError, match=re.escape(str(missing))):
        mapping.prove_equivalent(missing, "ks8", LIBRARY, tmp_path / "equiv")


def test_garbled_design_fails_naming_it(tmp_path):
    design = tmp_path / "ks8.v"
    design.write_text(KS8.read_text().replace("assign cout = g3[7];", "assign cout = g3[7]"))
    with pytest.raises(mapping.PathsError, match=re.escape(str(design))):
        mapping.map_design(design, "ks8", LIBRARY, tmp_path / "map")


@pytest.mark.parametrize("damage", ["unclosed instance", "cut short", "second module"])
def test_garbled_netlist_fails_naming_it(mapped, tmp_path, damage):
    text = mapped.read_text()
    if damage == "unclosed instance":
        text = text.replace("  );\n", "\n", 1)
    elif damage == "cut short":
        text = text[:len(text) // 2]
    else:
        text = text + "module spare (a);\n  input a;\nendmodule\n"
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text)
    with pytest.raises(mapping.PathsError, match=re.escape(str(garbled))):
        mapping.cells_used(garbled)
    with pytest.raises(mapping.PathsError, match=re.escape(str(garbled))):
        mapping.prove_equivalent(KS8, "ks8", garbled, tmp_path / "equiv")


def test_missing_netlist_fails_naming_it(tmp_path):
    missing = tmp_path / "ks8_mapped.v"
    with pytest.raises(mapping.PathsError, match=re.escape(str(missing))):
        mapping.prove_equivalent(KS8, "ks8", missing, tmp_path)


def test_unmapped_logic_fails(mapped, tmp_path):
    netlist = tmp_path / "unmapped.v"
    netlist.write_text(mapped.read_text().replace("endmodule", "  assign cout = a[0] & b[0];\nendmodule"))
    with pytest.raises(mapping.PathsError, match=r"unmapped\.v:\d+: logic left unmapped"):
        mapping.cells_used(netlist)


def test_cell_without_a_kit_model_fails_naming_it(mapped, tmp_path):
    changed = one_gate_changed(mapped, tmp_path, "XOR2xp5", "NOCELLxp5")
    with pytest.raises(mapping.PathsError, match="NOCELLxp5_ASAP7_75t_R"):
        mapping.prove_equivalent(KS8, "ks8", changed, tmp_path / "equiv")


def test_cell_of_a_wrong_kit_fails_naming_it(mapped, tmp_path):
    text = mapped.read_text().replace("INVx1_ASAP7_75t_R ", "INVx1_ASAP7_75t_nokit ", 1)
    netlist = tmp_path / "nokit.v"
    netlist.write_text(text)
    with pytest.raises(mapping.PathsError, match="INVx1_ASAP7_75t_nokit"):
        mapping.prove_equivalent(KS8, "ks8", netlist, tmp_path / "equiv")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.PathsError, match="yosys: not found"):
        mapping.map_design(KS8, "ks8", LIBRARY, tmp_path / "map")


def test_yosys_is_on_the_machine():
    assert shutil.which("yosys"), "yosys is not on PATH"
