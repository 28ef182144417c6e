import numpy as np
import pytest

from measure.records import MeasurementError
from measure.settling import last_decision, settling_error

VDD = 1.8


def decisions(times):
    """Up outputs of six comparators rising at the given times, down outputs idle."""
    time = np.linspace(0, 10e-9, 1001)
    record = {"time": time}
    for index, when in enumerate(times, start=1):
        record[f"v(xstage.up{index})"] = np.where(time > when, VDD, 0.0)
        record[f"v(xstage.dn{index})"] = np.zeros_like(time)
    return record


def test_last_decision_picks_latest_in_either_order():
    early_last = decisions([2e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1.5e-9])
    late_last = decisions([1e-9, 1e-9, 1e-9, 1e-9, 1.5e-9, 2e-9])
    assert last_decision(early_last, 0.5e-9, VDD) == pytest.approx(2e-9, abs=2e-11)
    assert last_decision(late_last, 0.5e-9, VDD) == pytest.approx(2e-9, abs=2e-11)


def test_undecided_comparator_fails():
    record = decisions([1e-9] * 6)
    record["v(xstage.up4)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        last_decision(record, 0.5e-9, VDD)


def test_exponential_settling_known():
    time = np.linspace(0, 300e-9, 30001)
    tau = 3e-9
    start = 10e-9
    residue = np.where(time < start, -0.8, 0.8 - 1.6 * np.exp(-(time - start) / tau))
    error, final, drift = settling_error(time, residue, start)
    assert error == pytest.approx(1.6 * np.exp(-22e-9 / tau), rel=1e-3)
    assert final == pytest.approx(0.8, abs=1e-9)
    assert drift < 1e-9


def test_short_hold_fails():
    time = np.linspace(0, 30e-9, 301)
    with pytest.raises(MeasurementError):
        settling_error(time, np.zeros_like(time), 10e-9)


def test_settling_deck_sets_the_held_code_once(monkeypatch):
    from measure import settling, spice
    monkeypatch.setattr(spice, "header", lambda: ".temp -20\n.param vdd=1.71\n")
    monkeypatch.setattr(spice, "netlist", lambda *files: "* cells and " + " ".join(files) + "\n")
    deck = settling.settling_deck(11)
    assert deck.count(".param trim3=") == 1
    assert ".param trim3=1 trim2=0 trim1=1 trim0=1" in deck
    assert "tran 10p 400n" in deck and deck.rstrip().endswith(".end")
