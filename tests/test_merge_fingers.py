import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("merge_fingers", os.path.join(HERE, "..", "layout", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """* cell
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=2 l=0.15
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2 w=2 l=0.15
X3 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=2 l=0.15
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=4 l=0.15
X5 Y mid VSS sky130_fd_pr__res_high_po_1p41 l=2
C0 Y VSS 1e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text if line.startswith("X")}


def test_equal_parallel_fingers_become_one_device():
    text, fingers, count = merge_fingers.merge(NETLIST.splitlines(True))
    assert (fingers, count) == (5, 4)
    found = devices(text)
    merged = found["X0"]
    assert merged[1:6] == ["VSS", "A", "Y", "VSS", "sky130_fd_pr__nfet_01v8"]
    params = dict(field.split("=") for field in merged[6:])
    # X0 turned round: its source area 3 is now the drain's; X1 kept its order
    assert float(params["ad"]) == (3 + 5) / 2 and float(params["as"]) == (1 + 7) / 2
    assert float(params["pd"]) == (4 + 6) / 2 and float(params["ps"]) == (2 + 8) / 2
    assert float(params["w"]) == 2 and float(params["l"]) == 0.15
    assert params["m"] == "2" and params["mult"] == "2" and "nf" not in params
    assert "X1" not in found


def test_other_gate_width_or_type_stays_apart():
    text, _, _ = merge_fingers.merge(NETLIST.splitlines(True))
    found = devices(text)
    assert found["X2"][5] == "sky130_fd_pr__pfet_01v8"
    assert found["X3"][2] == "B" and found["X3"][-2:] == ["m=1", "mult=1"]
    assert dict(field.split("=") for field in found["X4"][6:])["w"] == "4"


def test_other_lines_are_copied_in_place():
    text, _, _ = merge_fingers.merge(NETLIST.splitlines(True))
    assert "X5 Y mid VSS sky130_fd_pr__res_high_po_1p41 l=2\n" in text
    assert text[0] == "* cell\n" and text[-1] == ".ends cell\n"
    assert text.index("C0 Y VSS 1e-15\n") > text.index("X5 Y mid VSS sky130_fd_pr__res_high_po_1p41 l=2\n")


def test_missing_geometry_fails():
    with pytest.raises(ValueError, match="no ps"):
        merge_fingers.merge(["X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 w=2 l=0.15\n"])


def test_unread_parameter_fails():
    with pytest.raises(ValueError, match="unread parameter"):
        merge_fingers.merge(["X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.15 m=2\n"])


def test_file_without_transistor_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".subckt cell A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
