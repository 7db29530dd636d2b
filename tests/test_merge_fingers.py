import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

CASE = (Path(__file__).parent / "cases" / "merge_fingers_magic.spice").read_text()
PORTS = ["vdd", "vss", "clk", "gate", "out"]


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(CASE, "div", PORTS))
    assert len(merged) == 2
    latch = merged[0]
    assert latch[1:6] == ["out", "gate", "mid", "vss", "sky130_fd_pr__nfet_01v8"]
    values = dict(word.split("=") for word in latch[6:])
    assert float(values["w"]) == 8 and values["nf"] == "2" and float(values["l"]) == 0.15


def test_junctions_follow_their_nets_when_drain_and_source_swap():
    values = dict(word.split("=") for word in devices(merge_fingers.merge(CASE, "div", PORTS))[0][6:])
    assert float(values["ad"]) == pytest.approx(3.0) and float(values["as"]) == pytest.approx(0.75)
    assert float(values["pd"]) == pytest.approx(18.0) and float(values["ps"]) == pytest.approx(4.5)


def test_other_elements_and_ports_pass_through():
    text = merge_fingers.merge(CASE, "div", PORTS)
    assert text.splitlines()[0] == ".subckt div vdd vss clk gate out"
    assert "X3 vdd out vss sky130_fd_pr__res_high_po_5p73 l=5.38" in text
    assert "C0 out vss 1.5f" in text


def test_a_different_length_stays_apart():
    text = CASE.replace("ad=0.25 pd=1.5 as=2.0 ps=12.0 w=4 l=0.15", "ad=0.25 pd=1.5 as=2.0 ps=12.0 w=4 l=0.18")
    assert len(devices(merge_fingers.merge(text, "div", PORTS))) == 3


def test_a_port_on_nothing_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE, "div", PORTS + ["spare"])


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE.replace("w=4 l=0.15\nX1", "w=four l=0.15\nX1"), "div", PORTS)


def test_wrong_cell_or_empty_netlist_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE, "other", PORTS)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* nothing\n", "div", PORTS)


def test_schematic_ports():
    schematic = (ROOT / "spice" / "quad_div.spice").read_text()
    assert merge_fingers.subckt_ports(schematic, "quad_div") == ["vdd", "vss", "inp", "inn", "ib_cml", "ip", "in", "qp", "qn"]
