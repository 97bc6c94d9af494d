import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wire_loads  # noqa: E402

SCHEMATIC = """\
.subckt top in out b0 vdda vss
xa in hold b0 vdda vss petal_amp
xb hold out b0 vdda vss petal_amp

* WIRE LOADS
* old section
xw_hold hold vss petal_wire c=1f
.ends top
"""

BLOCK = """\
* petal_amp, extracted by Magic
.subckt petal_amp p n g vdda vss
C0 p vss 2f
C1 n vss 1f
C2 p g 0.5f
C3 p inner 3f
.ends petal_amp
"""

# Two blocks' own capacitance and the top's wiring: hold 5 fF to vss, 1 fF to vdda and 0.2 fF into
# block b's inside; out 0.8 fF from b0, which switches; in 0.004 fF from out, which is too small
# to keep apart.
MACRO = """\
* top, extracted by Magic
.subckt top in out b0 vdda vss
C0 in vss 2f
C1 hold vss 8e-15
C2 hold vdda 1f
C3 in b0 0.5f
C4 hold b0 0.5f
C5 out b0 0.8f
C6 out vss 1f
C7 in xa_inner 3f
C8 hold xb_inner 3.2f
C9 in out 0.004f
.ends top
"""


def estimate(macro=MACRO, block=BLOCK):
    placed, nets = wire_loads.instances(SCHEMATIC, "top")
    blocks = {"petal_amp": wire_loads.block(block, "petal_amp")}
    wiring = wire_loads.top_wiring(wire_loads.capacitors(macro, "top"), blocks, placed, nets)
    return wire_loads.loads(wiring, 0.01e-15, 1e-15)


def test_blocks_own_capacitance_is_taken_off():
    grounded, coupled = estimate()
    assert grounded["hold"] * 1e15 == pytest.approx(5.0 + 1.0 + 0.2)
    assert grounded["in"] * 1e15 == pytest.approx(0.002)
    assert grounded["out"] * 1e15 == pytest.approx(0.002)
    assert "b0" not in grounded or grounded["b0"] == pytest.approx(0.0)


def test_coupling_to_a_switching_line_stays_coupling():
    _, coupled = estimate()
    assert coupled[("b0", "out")] * 1e15 == pytest.approx(0.8)
    assert ("b0", "hold") not in coupled and ("b0", "in") not in coupled
    assert ("in", "out") not in coupled


def test_spice_lines_and_rewritten_section():
    grounded, coupled = estimate()
    body = wire_loads.spice(grounded, coupled, 0.1e-15)
    assert body == ["xw_hold hold vss petal_wire c=6.20f", "xw_b0_out b0 out petal_wire c=0.800f"]
    text = wire_loads.rewrite(SCHEMATIC, "top", body, "make layout at abc1234")
    assert "old section" not in text and "c=1f" not in text
    assert "(make layout at abc1234)" in text
    assert text.index("xw_b0_out") < text.index(".ends top")
    assert text.count(wire_loads.SECTION) == 1


def test_garbled_or_missing_input_fails():
    with pytest.raises(wire_loads.NetlistError):
        estimate(macro=MACRO.replace("0.8f", "0.8q"))
    with pytest.raises(wire_loads.NetlistError):
        estimate(macro=MACRO.replace("C5 out b0 0.8f", "C5 out 0.8f"))
    with pytest.raises(wire_loads.NetlistError):
        estimate(block=BLOCK.replace("petal_amp", "petal_other"))
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.rewrite(SCHEMATIC.replace(".ends top", ""), "top", [], "x")
