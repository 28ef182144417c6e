import numpy as np
import pytest

from measure.records import MeasurementError
from measure.stress import CASES, STIMULUS, devices, parse, worst_case, worst_pair

NETLIST = """
.subckt boot VDD VSS IN G
XM1 G VDD mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
XC1 mid IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
C1 mid VSS 10f
.ends
.subckt top VDD VSS A B
x1 VDD VSS A gate boot
x2 VDD VSS B gate2 boot
.ends
xstage vdd 0 a b top
xload a 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
"""


def test_hierarchy_resolves_terminals():
    found = devices(*parse(NETLIST), "xstage")
    names = {name: nodes for name, cell, nodes in found}
    assert names["xstage.x1.xm1"] == ["xstage.gate", "vdd", "xstage.x1.mid", "0"]
    assert names["xstage.x2.xc1"] == ["xstage.x2.mid", "b"]
    assert "xload" not in names


def record_with(first, second):
    time = np.linspace(0, 1, 5)
    record = {"time": time}
    for node in ("vdd", "a", "b", "xstage.gate", "xstage.gate2", "xstage.x1.mid", "xstage.x2.mid"):
        record[f"v({node})"] = np.full_like(time, 1.0)
    record["v(xstage.gate)"] = np.array([1.0, 1.0, first, 1.0, 1.0])
    record["v(xstage.gate2)"] = np.array([1.0, second, 1.0, 1.0, 1.0])
    return record


def test_worst_pair_in_either_order():
    found = devices(*parse(NETLIST), "xstage")
    value, where = worst_pair(found, record_with(3.2, 2.5))
    assert value == pytest.approx(3.2)
    assert "xstage.x1.xm1" in where
    value, where = worst_pair(found, record_with(2.5, 3.2))
    assert value == pytest.approx(3.2)
    assert "xstage.x2.xm1" in where


def test_missing_node_fails():
    found = devices(*parse(NETLIST), "xstage")
    record = record_with(1.0, 1.0)
    del record["v(xstage.x2.mid)"]
    with pytest.raises(MeasurementError):
        worst_pair(found, record)


def test_unterminated_subcircuit_fails():
    with pytest.raises(MeasurementError):
        parse(".subckt a x y\nr1 x y 1k\n")


def test_worst_pair_of_each_block():
    found = devices(*parse(NETLIST), "xstage")
    blocks = {}
    worst_pair(found, record_with(2.5, 3.2), blocks)
    assert blocks["xstage.x1"][0] == pytest.approx(2.5)
    assert blocks["xstage.x2"][0] == pytest.approx(3.2)
    blocks = {}
    worst_pair(found, record_with(3.2, 2.5), blocks)
    assert blocks["xstage.x1"][0] == pytest.approx(3.2)
    assert blocks["xstage.x2"][0] == pytest.approx(2.5)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_either_order(order):
    results = [("full_scale", 1.95, "xstage.x1.xm1 (a, b)"), ("over_range", 2.05, "xstage.x2.xm1 (c, d)")]
    if order:
        results.reverse()
    case, value, where = worst_case(results)
    assert case == "over_range"
    assert value == pytest.approx(2.05)
    assert "x2" in where


def test_no_case_fails():
    with pytest.raises(MeasurementError):
        worst_case([])


def test_over_range_stimulus_is_past_full_scale():
    amplitudes = dict(CASES)
    assert 2 * amplitudes["full_scale"] == pytest.approx(0.8)
    assert 2 * amplitudes["over_range"] == pytest.approx(0.9)
    text = STIMULUS.format(amplitude=amplitudes["over_range"])
    assert "sin(0.9 0.45 " in text and "sin(0.9 -0.45 " in text
