import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.records import MeasurementError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 20e-6, 20001)


def ramp(length):
    return 1.8 * np.clip(TIME / length, 0, 1)


def bias_after(delay, tau=0.5e-6, final=0.1):
    return np.where(TIME < delay, 0.0, final * (1 - np.exp(-(TIME - delay) / tau)))


def test_known_start_after_ramp():
    # supply at 95% at 0.95 us; the bias enters the 5% band tau ln 20 after it starts at 2 us
    seconds = startup.startup(TIME, ramp(1e-6), bias_after(2e-6), 0.1)
    assert seconds == pytest.approx(2e-6 + 0.5e-6 * np.log(20) - 0.95e-6, abs=2e-9)


def test_bias_settled_before_supply_counts_zero():
    assert startup.startup(TIME, ramp(10e-6), bias_after(0.1e-6, tau=0.1e-6), 0.1) == 0.0


def test_bias_that_never_runs_takes_the_whole_record():
    seconds = startup.startup(TIME, ramp(1e-6), np.full_like(TIME, 1e-6), 0.1)
    assert seconds == pytest.approx(TIME[-1] - 0.95e-6, abs=2e-9)


def test_overshoot_counts_until_it_stays_in_band():
    bias = 0.1 * (1 - np.exp(-TIME / 0.2e-6)) + 0.03 * np.exp(-TIME / 1e-6) * (TIME > 1e-6)
    expected = TIME[np.nonzero(np.abs(bias / bias[-1] - 1) > 0.05)[0][-1] + 1]
    assert expected > 1e-6
    assert startup.settle_time(TIME, bias, bias[-1]) == pytest.approx(expected)


def write_record(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


@pytest.mark.parametrize("order", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_worst_case_in_either_order(order, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = {"time": TIME}
    for index in range(1, 5):
        columns[f"supply{index}"] = ramp(10e-9)
        columns[f"bias{index}"] = bias_after(0.5e-6)
    columns["bias1"] = bias_after(order[0])
    columns["bias4"] = bias_after(order[1])
    write_record(tmp_path / "startup.txt", columns)
    startup.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 3e-6 + 0.5e-6 * np.log(20) - 9.5e-9
    assert float(figures["startup_us"]) == pytest.approx(1e6 * expected, abs=2e-3)


@pytest.mark.parametrize("stuck", [1, 4])
def test_copy_stuck_at_low_current_never_starts(stuck, tmp_path, monkeypatch, capsys):
    # the stuck copy settles at a fifth of the others' current, steady within its own band
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = {"time": TIME}
    for index in range(1, 5):
        columns[f"supply{index}"] = ramp(10e-9)
        columns[f"bias{index}"] = bias_after(0.5e-6, final=0.02 if index == stuck else 0.1)
    write_record(tmp_path / "startup.txt", columns)
    startup.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bias_reference_v"]) == pytest.approx(0.1, rel=1e-3)
    assert float(figures["startup_us"]) == pytest.approx(1e6 * (TIME[-1] - 9.5e-9), abs=2e-3)
    assert float(figures["startup_ramp_1us_us"]) < 2


def test_copy_six_percent_low_fails_the_band():
    reference = startup.reference_level([0.1, 0.1, 0.094, 0.1])
    assert reference == pytest.approx(0.1)
    assert startup.settle_time(TIME, bias_after(0.5e-6, final=0.094), reference) == TIME[-1]
    assert startup.settle_time(TIME, bias_after(0.5e-6, final=0.096), reference) < 3e-6


def test_too_few_copies_fail():
    with pytest.raises(MeasurementError):
        startup.reference_level([0.1, 0.1])


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(CASES / "startup_garbled.txt", tmp_path / "startup.txt")
    with pytest.raises(MeasurementError):
        startup.main()


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        startup.main()
