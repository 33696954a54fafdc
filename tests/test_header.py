"""Reading the kit's Liberty header, one cell's index and the LEF area."""

import gzip
import math
import os
from pathlib import Path

import pytest

from tracepi.liberty.header import cell_index, find_kit_lib, lef_area, read_header
from tracepi.liberty.parse import LibertyError, ValuesRefused, parse, parse_group

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB = FLOW_HOME / "platforms/asap7/lib/NLDM"
LEF = FLOW_HOME / "platforms/asap7/lef"
CASES = Path(__file__).parent / "cases"
AO_TT = LIB / "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz"


def test_tt_header():
    h = read_header(AO_TT)
    assert (h.nom_voltage, h.nom_temperature, h.nom_process) == (0.7, 25, 1)
    assert h.time_unit == "1ps" and h.capacitive_load_unit == (1.0, "ff")
    assert h.voltage_map["VDD"] == 0.7
    for edge in ("rise", "fall"):
        assert h.thresholds[f"slew_lower_threshold_pct_{edge}"] == 10
        assert h.thresholds[f"slew_upper_threshold_pct_{edge}"] == 90
        assert h.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert h.thresholds[f"output_threshold_pct_{edge}"] == 50
    t = h.templates["delay_template_7x7_x1"]
    assert t.kind == "lu_table_template"
    assert t.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert len(t.indices) == 2 and len(t.indices[0]) == 7


@pytest.mark.parametrize("corner, volts, degrees", [("FF", 0.77, 0), ("SS", 0.63, 100)])
def test_corner_headers(corner, volts, degrees):
    h = read_header(LIB / f"asap7sc7p5t_AO_RVT_{corner}_nldm_211120.lib.gz")
    assert (h.nom_voltage, h.nom_temperature) == (volts, degrees)


def test_values_refused():
    table = parse_group('cell_rise (t) { index_1 ("1, 2"); values ("3, 4"); }', "inline.lib")
    assert table.complex("index_1") == [["1, 2"]]
    assert "values" not in table.complex_attrs
    with pytest.raises(ValuesRefused):
        table.complex("values")
    with pytest.raises(ValuesRefused):
        table["values"]


def test_garbled_line_names_file_and_line():
    path = CASES / "garbled.lib"
    with pytest.raises(LibertyError, match=r"garbled\.lib: line 5: .*nom_voltage"):
        parse(path.read_text(), str(path))


def test_unbalanced_brace_names_line():
    with pytest.raises(LibertyError, match=r"x\.lib: line 3: unbalanced"):
        parse("library (a) {\n}\n}\n", "x.lib")


def test_an_attribute_given_twice_in_one_group_names_its_line():
    # two `when`s of one timing group: the second would silently replace the first
    text = 'library (a) {\n  cell (b) {\n    timing () {\n      when : "A";\n      when : "!A";\n    }\n  }\n}\n'
    with pytest.raises(LibertyError, match=r"x\.lib: line 5: attribute `when` is given twice in group `timing`"):
        parse(text, "x.lib")
    # the same name in two groups is no repeat
    parse(text.replace('      when : "!A";\n', '    }\n    timing () {\n      when : "!A";\n'), "x.lib")


def _ao_tt_head() -> str:
    """The TT AO header up to its first table with values, closed: units, thresholds, templates."""
    with gzip.open(AO_TT, "rt") as f:
        head = f.read(20000)
    return head[: head.index("normalized_driver_waveform")] + "}\n"


def test_missing_attribute(tmp_path):
    whole, lost = tmp_path / "whole.lib", tmp_path / "lost.lib"
    whole.write_text(_ao_tt_head())
    lost.write_text(_ao_tt_head().replace("nom_voltage : 0.7;", ""))
    assert read_header(whole).nom_voltage == 0.7
    with pytest.raises(LibertyError, match=r"lost\.lib.*nom_voltage"):
        read_header(lost)


@pytest.mark.parametrize(
    "cell, family",
    [("AOI22xp5_ASAP7_75t_R", "AO"), ("BUFx4_ASAP7_75t_R", "INVBUF"), ("XNOR2xp5_ASAP7_75t_R", "SIMPLE")],
)
def test_find_kit_lib(cell, family):
    assert Path(find_kit_lib(LIB, "R", "TT", cell)).name.startswith(f"asap7sc7p5t_{family}_RVT_TT_")


def test_newest_date_wins():
    assert find_kit_lib(LIB, "R", "FF", "XNOR2xp5_ASAP7_75t_R").endswith("_250407.lib.gz")


def test_cell_index():
    ci = cell_index(AO_TT, "AOI22xp5_ASAP7_75t_R")
    assert ci.template == "delay_template_7x7_x1"
    assert len(ci.index_1) == 7 and len(ci.index_2) == 7
    assert ci.pins == {"Y": "output", "A1": "input", "A2": "input", "B1": "input", "B2": "input"}
    assert set(ci.functions) == {"Y"}


def test_cell_index_invbuf():
    # The INVBUF libraries end their `area` lines without `;`; the cell must still read.
    ci = cell_index(find_kit_lib(LIB, "R", "TT", "BUFx4_ASAP7_75t_R"), "BUFx4_ASAP7_75t_R")
    assert ci.pins == {"Y": "output", "A": "input"} and ci.functions == {"Y": "A"}


def test_unknown_cell():
    with pytest.raises(LibertyError, match="NOPE2x1_ASAP7_75t_R"):
        find_kit_lib(LIB, "R", "TT", "NOPE2x1_ASAP7_75t_R")
    with pytest.raises(LibertyError, match="NOPE2x1_ASAP7_75t_R"):
        cell_index(AO_TT, "NOPE2x1_ASAP7_75t_R")


def test_nokit():
    with pytest.raises(LibertyError, match="flavour 'nokit'"):
        find_kit_lib(LIB, "nokit", "TT", "BUFx4_ASAP7_75t_R")
    with pytest.raises(LibertyError, match="nokit does not exist"):
        find_kit_lib(LIB.parent / "nokit", "R", "TT", "BUFx4_ASAP7_75t_R")
    with pytest.raises(LibertyError, match="flavour 'nokit'"):
        lef_area(LEF, "nokit", "AOI22xp5_ASAP7_75t_R")


def test_lef_area():
    assert math.isclose(lef_area(LEF, "R", "AOI22xp5_ASAP7_75t_R"), 0.324 * 0.27)
    with pytest.raises(LibertyError, match="NOPE2x1_ASAP7_75t_R"):
        lef_area(LEF, "R", "NOPE2x1_ASAP7_75t_R")
