import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_extracted.py"

spec = importlib.util.spec_from_file_location("merge_extracted", SCRIPT)
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)

CHAIN = """\
* cell, extracted by Magic
.subckt cell a b g vss
X0 a n1 vss rsil l=100u w=1u
X1 n2 n1 vss rsil l=100u w=1u
X2 n2 b vss rsil l=100u w=1u
X3 a g vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X4 vss g a vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X5 a g vss vss sg13_hv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=4u pre_layout=0
C0 n1 vss 3f
C1 n2 g 6f
C2 a b 1f
C3 body n1 3f
R0 body 0 1e15
.ends cell
"""


def parse(text):
    netlist = merge_extracted.Netlist(text)
    devices = {device["name"]: device for device in netlist.devices}
    capacitors = {tuple(sorted((node1, node2))): farads for node1, node2, farads in netlist.capacitors}
    return devices, capacitors, netlist


def test_chain_becomes_one_bent_resistor():
    text, summary = merge_extracted.merge(CHAIN)
    devices, capacitors, netlist = parse(text)
    assert devices["X0"]["nodes"] == ["a", "b", "vss"]
    assert devices["X0"]["parameters"]["b"] == "2"
    assert "X1" not in devices and "X2" not in devices

    # n1 sits a third of the way from a, n2 two thirds
    assert capacitors[("a", "vss")] == pytest.approx(2e-15)
    assert capacitors[("b", "vss")] == pytest.approx(1e-15)
    assert capacitors[("a", "g")] == pytest.approx(2e-15)
    assert capacitors[("b", "g")] == pytest.approx(4e-15)
    assert capacitors[("a", "b")] == pytest.approx(1e-15)
    assert capacitors[("a", "body")] == pytest.approx(2e-15)
    assert capacitors[("b", "body")] == pytest.approx(1e-15)
    assert [item[0] for item in netlist.resistors] == ["R0"]
    assert "6 devices to 3" in summary and "13 of 13 fF kept" in summary


def test_parallel_fingers_of_one_width_merge():
    devices, _, _ = parse(merge_extracted.merge(CHAIN)[0])
    merged = devices["X3"]
    assert merged["nodes"] == ["a", "g", "vss", "vss"]
    assert merged["parameters"]["w"] == "2u" and merged["parameters"]["ng"] == "2"
    # X4 has drain and source the other way round
    assert merge_extracted.value(merged["parameters"]["ad"]) == pytest.approx(0.38e-12)
    assert merge_extracted.value(merged["parameters"]["as"]) == pytest.approx(0.53e-12)
    assert merge_extracted.value(merged["parameters"]["ps"]) == pytest.approx(4.06e-6)
    assert devices["X5"]["parameters"]["w"] == "2u" and devices["X5"]["parameters"]["ng"] == "1"


def test_long_chain_is_cut_into_pieces():
    lines = [".subckt long a b vss"]
    nodes = ["a"] + [f"n{k}" for k in range(1, 50)] + ["b"]
    for k in range(50):
        lines.append(f"X{k} {nodes[k]} {nodes[k + 1]} vss rsil l=100u w=1u")
    lines.append(".ends long")
    devices, _, _ = parse(merge_extracted.merge("\n".join(lines), longest=20)[0])
    pieces = sorted((device["nodes"][:2], device["parameters"]["b"]) for device in devices.values())
    assert pieces == [(["a", "n17"], "16"), (["n17", "n34"], "16"), (["n34", "b"], "15")]


def test_port_between_segments_stays():
    text = ".subckt tap a mid b vss\nX0 a mid vss rsil l=100u w=1u\nX1 mid b vss rsil l=100u w=1u\n.ends tap\n"
    devices, _, _ = parse(merge_extracted.merge(text)[0])
    assert len(devices) == 2


def test_closed_loop_fails():
    text = ".subckt ring vss\nX0 n1 n2 vss rsil l=100u w=1u\nX1 n2 n1 vss rsil l=100u w=1u\n.ends ring\n"
    with pytest.raises(merge_extracted.NetlistError, match="loop"):
        merge_extracted.merge(text)


def test_capacitance_that_would_vanish_fails():
    lines = [".subckt lost a b vss"]
    nodes = ["a"] + [f"n{k}" for k in range(1, 10)] + ["b"]
    for k in range(10):
        lines.append(f"X{k} {nodes[k]} {nodes[k + 1]} vss rsil l=100u w=1u")
    lines += ["C0 n1 n2 100f", ".ends lost"]
    with pytest.raises(merge_extracted.NetlistError, match="capacitance"):
        merge_extracted.merge("\n".join(lines), longest=20)


@pytest.mark.parametrize("text", [
    CHAIN.replace(".ends cell\n", ""),
    CHAIN.replace("3f", "three"),
    CHAIN.replace("l=4u pre_layout=0\nX4", "l=4u pre_layout=0 stray\nX4"),
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    (tmp_path / "cell.spice").write_text(CHAIN)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "cell.spice"), str(tmp_path / "out" / "cell.spice")],
                            capture_output=True, text=True, check=True)
    assert "cell: 6 devices to 3" in result.stdout
    assert "rsil l=100u w=1u b=2" in (tmp_path / "out" / "cell.spice").read_text()


def test_short_chain_stays_as_drawn():
    text, summary = merge_extracted.merge(CHAIN, shortest=4)
    devices, capacitors, _ = parse(text)
    assert [devices[name]["nodes"][:2] for name in ("X0", "X1", "X2")] == [["a", "n1"], ["n2", "n1"], ["n2", "b"]]
    assert all("b" not in devices[name]["parameters"] for name in ("X0", "X1", "X2"))
    assert capacitors[("n1", "vss")] == pytest.approx(3e-15)
    assert capacitors[("g", "n2")] == pytest.approx(6e-15)
    assert "13 of 13 fF kept" in summary

    # one segment more and the same chain merges
    devices, _, _ = parse(merge_extracted.merge(CHAIN, shortest=3)[0])
    assert devices["X0"]["parameters"]["b"] == "2" and "X1" not in devices
