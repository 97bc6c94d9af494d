from pathlib import Path

import pytest

from meas.gate_spice import convert, read_spef, read_verilog
from meas.wave import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VERILOG = CASES / "gate_small.v"
SPEF = CASES / "gate_small.spef"
CELLS = CASES / "gate_small_cells.spice"


def garbled(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_netlist_reads_ports_bits_and_escaped_names():
    netlist = read_verilog(VERILOG)
    assert netlist.module == "tiny"
    assert netlist.ports == [("clk", "input"), ("d[1]", "input"), ("d[0]", "input"), ("q", "output"),
                             ("y", "output")]
    pins = {name: pins for name, _, pins in netlist.instances}
    assert pins["q$_DFF_PN0_"] == {"RESET_B": "d[1]", "D": "n[0]", "Q": "n1", "CLK": "clk"}
    assert pins["_3_"]["B"] == "VDD"


def test_parasitics_lump_each_net_and_keep_coupling_once():
    parasitics = read_spef(SPEF)
    assert parasitics.ground["n1"] == pytest.approx(2.0e-15)
    assert parasitics.ground["n[0]"] == pytest.approx(1.0e-15)
    assert parasitics.ground["clk"] == pytest.approx(0.8e-15)
    assert parasitics.coupling == {("n1", "n[0]"): pytest.approx(0.3e-15)}
    assert parasitics.resistance["n1"] == pytest.approx(50.0)


def test_spice_known_answer(tmp_path):
    out = tmp_path / "tiny.spice"
    summary = convert(VERILOG, SPEF, CELLS, out)
    lines = out.read_text().splitlines()
    assert ".subckt tiny clk d_1_ d_0_ q y VDD VSS" in lines
    assert "X_1_ n_0_ d_0_ VDD VSS sg13g2_inv_1" in lines
    assert "Xq__DFF_PN0_ n1 clk n_0_ d_1_ VDD VSS sg13g2_dfrbpq_1" in lines
    assert "X_2_ q n1 VDD VSS sg13g2_inv_1" in lines
    assert "X_3_ y n1 VDD VDD VSS sg13g2_nand2_1" in lines
    assert [line for line in lines if line.startswith("Cc")] == ["Cc0 n1 n_0_ 3e-16"]
    grounds = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cg")}
    assert grounds["n1"] == pytest.approx(2.0e-15)
    assert grounds["d_1_"] == pytest.approx(0.25e-15)
    assert summary["left_out"] == {"sg13g2_fill_1": 1, "sg13g2_decap_4": 1}
    assert summary["cells"] == {"sg13g2_inv_1": 2, "sg13g2_dfrbpq_1": 1, "sg13g2_nand2_1": 1}
    assert summary["ground_f"] == pytest.approx(5.95e-15)
    assert summary["coupling_f"] == pytest.approx(0.3e-15)
    assert summary["max_resistance_ohm"] == pytest.approx(50.0)


def test_picofarad_units_scale(tmp_path):
    spef = garbled(tmp_path, SPEF, "*C_UNIT 1 FF", "*C_UNIT 1 PF")
    assert read_spef(spef).ground["n1"] == pytest.approx(2.0e-12)


def test_cell_without_transistor_netlist_fails(tmp_path):
    verilog = garbled(tmp_path, VERILOG, "sg13g2_inv_1 _2_", "sg13g2_inv_8 _2_")
    with pytest.raises(MeasureError, match="no transistor netlist"):
        convert(verilog, SPEF, CELLS, tmp_path / "out.spice")


def test_unconnected_input_fails(tmp_path):
    verilog = garbled(tmp_path, VERILOG, ".A(n1),\n    .Y(q)", ".Y(q)")
    with pytest.raises(MeasureError, match="input A"):
        convert(verilog, SPEF, CELLS, tmp_path / "out.spice")


@pytest.mark.parametrize("old, new", [
    ("(.Y(\\n[0] ),", "(.Y(\\n[0] )"),     # comma between pins
    ("endmodule", ""),
    ("wire n1;", "wire n1;\n assign n1 = q;"),
    (".Y(y));", ".Y(y))"),                    # semicolon after an instance
    (".CLK(clk));", ".CLK(clk), .CLK(clk));"),  # pin given twice
    (".A(d[0]));", ".A(d));"),                # whole bus on a pin
    (".A(d[0]));", ".A(e));"),                # undeclared net
])
def test_garbled_netlist_fails(tmp_path, old, new):
    with pytest.raises(MeasureError):
        read_verilog(garbled(tmp_path, VERILOG, old, new))


@pytest.mark.parametrize("old, new", [
    ("*D_NET *7 2.3", "*D_NET *7 2.6"),          # total against its capacitors
    ("3 *7:2 *9:D 0.3\n", ""),                   # coupling under one net only
    ("*END\n\n*D_NET *7", "\n*D_NET *7"),        # net without an end
    ("1 *8:A 0.4", "1 *8:A 0,4"),                # number
    ("2 *7:2 0.5", "2 *12:2 0.5"),               # node of no net
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF"),            # unit
    ('*SPEF "ieee 1481-1999"', "SPEF"),          # not a SPEF
])
def test_garbled_parasitics_fail(tmp_path, old, new):
    with pytest.raises(MeasureError):
        read_spef(garbled(tmp_path, SPEF, old, new))


def test_coupling_listed_under_one_net_only_fails(tmp_path):
    # n1's coupling to q$_DFF_PN0_:D dropped from n1's section, its total lowered to match
    spef = garbled(tmp_path, SPEF, "3 *7:2 *9:D 0.3\n", "")
    spef = garbled(tmp_path, spef, "*D_NET *7 2.3", "*D_NET *7 2.0")
    with pytest.raises(MeasureError, match="not listed under both"):
        read_spef(spef)


def test_parasitics_of_another_design_fail(tmp_path):
    spef = garbled(tmp_path, SPEF, "*7 n1", "*7 n2")
    with pytest.raises(MeasureError, match="parasitics"):
        convert(VERILOG, spef, CELLS, tmp_path / "out.spice")


@pytest.mark.parametrize("which", ["verilog", "spef", "cells"])
def test_missing_input_fails(tmp_path, which):
    paths = {"verilog": VERILOG, "spef": SPEF, "cells": CELLS}
    paths[which] = tmp_path / "absent"
    with pytest.raises(MeasureError, match="no such"):
        convert(paths["verilog"], paths["spef"], paths["cells"], tmp_path / "out.spice")
