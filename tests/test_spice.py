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
