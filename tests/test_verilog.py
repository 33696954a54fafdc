"""The kit's Verilog model, evaluated, against truth tables written out in the tests."""
import pytest

from tracepi import arcs, verilog


def test_aoi22_model_matches_hand_table():
    ins = ["A1", "A2", "B1", "B2"]
    table = {v: {"Y": int(not ((v[0] and v[1]) or (v[2] and v[3])))} for v in arcs.vectors(4)}
    assert verilog.check("AOI22xp5_ASAP7_75t_R", ins, ["Y"], table).endswith(".v")


def test_flavours_L_and_SL_read_the_R_model():
    table = {v: {"Y": v[0]} for v in arcs.vectors(1)}
    verilog.check("BUFx4_ASAP7_75t_SL", ["A"], ["Y"], table)
    verilog.check("BUFx4_ASAP7_75t_L", ["A"], ["Y"], table)


def test_one_wrong_vector_fails_naming_it():
    ins = ["A", "B"]
    table = {v: {"Y": int(v[0] == v[1])} for v in arcs.vectors(2)}
    verilog.check("XNOR2xp5_ASAP7_75t_R", ins, ["Y"], table)
    table[(1, 0)] = {"Y": 1}
    with pytest.raises(verilog.VerilogError, match="A=1 B=0"):
        verilog.check("XNOR2xp5_ASAP7_75t_R", ins, ["Y"], table)


def test_input_order_does_not_matter():
    table = {v: {"Y": int(v[1] == v[0])} for v in arcs.vectors(2)}
    verilog.check("XNOR2xp5_ASAP7_75t_R", ["B", "A"], ["Y"], table)


def test_full_adder_two_outputs():
    ins = ["A", "B", "CI"]
    table = {v: {"CON": int(sum(v) < 2), "SN": int(sum(v) % 2 == 0)} for v in arcs.vectors(3)}
    verilog.check("FAx1_ASAP7_75t_R", ins, ["CON", "SN"], table)


def test_unknown_cell_and_garbled_module_fail():
    with pytest.raises(verilog.VerilogError, match="NOCELL"):
        verilog.module_text("NOCELLxp5_ASAP7_75t_R")
    with pytest.raises(verilog.VerilogError, match="not a gate primitive"):
        verilog.evaluate("module X (Y, A);\n output Y;\n input A;\n assign Y = A;\nendmodule")
    with pytest.raises(Exception):
        verilog.module_text("BUFx4_ASAP7_75t_nokit")
