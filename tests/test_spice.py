import os

import pytest

from measure import spice
from measure.records import MeasurementError


def test_slots_are_exclusive_and_released(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", str(tmp_path / "slots"))
    first = spice.try_slot(2)
    second = spice.try_slot(2)
    assert first is not None and second is not None
    assert spice.try_slot(2) is None
    first.close()
    third = spice.try_slot(2)
    assert third is not None
    second.close()
    third.close()


def test_run_many_runs_every_deck_within_the_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", str(tmp_path / "slots"))
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0})
    deck = "known answer\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    spice.run_many([(deck.replace("known answer", f"deck {index}"), f"deck{index}") for index in range(3)],
                   str(tmp_path))
    for index in range(3):
        with open(tmp_path / f"deck{index}.log") as handle:
            assert "v(a) = 1" in handle.read()


def test_a_failing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", str(tmp_path / "slots"))
    broken = "broken\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError):
        spice.run_many([(broken, "broken")], str(tmp_path))


KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt stage VDD VSS IN OUT
x1 IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1
.ends
"""
VIEW = """* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 5e-17
.ends sky130_fd_sc_hd__inv_1
"""


def test_cell_views_replace_the_kits_netlists(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(VIEW)
    text = spice.with_cell_views(KIT, str(tmp_path))
    assert "w=650000u" not in text and "ad=0.169" in text
    assert text.count(".subckt sky130_fd_sc_hd__inv_1") == 1
    assert ".subckt stage VDD VSS IN OUT" in text


def test_a_cell_without_a_view_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spice.with_cell_views(KIT, str(tmp_path))


def test_a_view_with_other_ports_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(VIEW.replace("VPWR Y\n", "Y VPWR\n", 1))
    with pytest.raises(MeasurementError):
        spice.with_cell_views(KIT, str(tmp_path))
