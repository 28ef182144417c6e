from pathlib import Path

import numpy as np
import pytest

from measure import bisection
from measure.records import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
STEPS = 10


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def bisection_columns(thresholds, polarity=(1,) * 6, mismatch=0.0):
    """The record that the deck writes for comparators with these thresholds (volts)."""
    columns = {"step": np.arange(STEPS, dtype=float), "supply": np.full(STEPS, SUPPLY),
               "mismatch": np.full(STEPS, mismatch)}
    for number, (threshold, sign) in enumerate(zip(thresholds, polarity), start=1):
        nominal = bisection.NOMINAL_V[number - 1]
        low, high = nominal - bisection.SPAN_V, nominal + bisection.SPAN_V
        tried, held = [], []
        for _ in range(STEPS):
            x = (low + high) / 2
            up = (x > threshold) == (sign > 0)
            tried.append(x)
            held.append(SUPPLY if up else 0.0)
            if up:
                high = x
            else:
                low = x
        columns[f"tried{number}"] = np.array(tried)
        columns[f"d{number}"] = np.array(held)
        columns[f"up{number}"] = np.array(held)
        columns[f"dn{number}"] = SUPPLY - np.array(held)
    return columns


def kick_pulse(time, at, peak):
    """A triangular disturbance 100 ps wide at its base."""
    return peak * np.clip(1 - np.abs(time - at) / 50e-12, 0, None)


def decision_columns(delays, outputs="up", strobes=(1.2e-9, 51.2e-9), early=0.3e-9, kicks=()):
    """Strobe edges and one rising output a comparator, each delay after the last strobe, and the
    input pins at their levels with kicks given as (pin, delay after the last strobe, volts)."""
    time = np.linspace(0, 61e-9, 12201)

    def rise(at):
        return SUPPLY * np.clip((time - at) / 50e-12 + 0.5, 0, 1)

    columns = {"time": time, "v(vdd)": np.full_like(time, SUPPLY)}
    columns["v(ckc)"] = sum(rise(edge) - rise(edge + 25.6e-9) for edge in strobes)
    for number, delay in enumerate(delays, start=1):
        first = rise(strobes[0] + early) - rise(strobes[0] + 25.6e-9)
        second = rise(strobes[-1] + delay)
        names = ("up", "dn") if outputs == "up" else ("dn", "up")
        columns[f"v({names[0]}{number})"] = first + second
        columns[f"v({names[1]}{number})"] = np.zeros_like(time)
        nominal = bisection.NOMINAL_V[number - 1]
        columns[f"v(inp{number})"] = np.full_like(time, 0.9 + nominal / 2)
        columns[f"v(inn{number})"] = np.full_like(time, 0.9 - nominal / 2)
    for pin, delay, peak in kicks:
        columns[f"v({pin})"] = columns[f"v({pin})"] + kick_pulse(time, strobes[-1] + delay, peak)
    return columns


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


OFFSETS_V = (7.3e-3, -3.1e-3, 0.4e-3, -12.6e-3, 20.2e-3, -0.9e-3)


def test_known_thresholds(tmp_path):
    thresholds = [nominal + offset for nominal, offset in zip(bisection.NOMINAL_V, OFFSETS_V)]
    write_columns(tmp_path / "bisection.txt", bisection_columns(thresholds))
    record = read_wrdata(tmp_path / "bisection.txt")
    for number, threshold in enumerate(thresholds, start=1):
        assert bisection.threshold(record, number) == pytest.approx(threshold, abs=0.13e-3)


@pytest.mark.parametrize("bad", [1, 4])
def test_wrong_sign_fails(tmp_path, bad):
    polarity = [1] * 6
    polarity[bad - 1] = -1
    thresholds = list(bisection.NOMINAL_V)
    write_columns(tmp_path / "bisection.txt", bisection_columns(thresholds, polarity))
    record = read_wrdata(tmp_path / "bisection.txt")
    with pytest.raises(MeasurementError, match="end of the search range"):
        bisection.threshold(record, bad)


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_threshold_out_of_range_fails(tmp_path, offset):
    thresholds = list(bisection.NOMINAL_V)
    thresholds[2] += offset
    write_columns(tmp_path / "bisection.txt", bisection_columns(thresholds))
    with pytest.raises(MeasurementError, match="end of the search range"):
        bisection.threshold(read_wrdata(tmp_path / "bisection.txt"), 3)


def test_outputs_that_disagree_with_d_fail(tmp_path):
    columns = bisection_columns(bisection.NOMINAL_V)
    columns["up2"][5] = SUPPLY - columns["up2"][5]
    write_columns(tmp_path / "bisection.txt", columns)
    with pytest.raises(MeasurementError, match="no single decision"):
        bisection.threshold(read_wrdata(tmp_path / "bisection.txt"), 2)


def test_undecided_level_fails(tmp_path):
    columns = bisection_columns(bisection.NOMINAL_V)
    columns["d5"][3] = SUPPLY / 2
    write_columns(tmp_path / "bisection.txt", columns)
    with pytest.raises(MeasurementError, match="no single decision"):
        bisection.threshold(read_wrdata(tmp_path / "bisection.txt"), 5)


def test_step_off_the_bracket_middle_fails(tmp_path):
    columns = bisection_columns(bisection.NOMINAL_V)
    columns["tried6"][7] += 1e-3
    write_columns(tmp_path / "bisection.txt", columns)
    with pytest.raises(MeasurementError, match="middle"):
        bisection.threshold(read_wrdata(tmp_path / "bisection.txt"), 6)


DELAYS_S = (0.9e-9, 1.3e-9, 1.1e-9, 0.7e-9, 1.2e-9, 1.0e-9)


def test_known_decision_times(tmp_path):
    write_columns(tmp_path / "decision.txt", decision_columns(DELAYS_S))
    delays = bisection.decision_times(read_wrdata(tmp_path / "decision.txt"))
    assert delays == pytest.approx(DELAYS_S, abs=5e-12)


def test_decision_counts_from_the_last_strobe(tmp_path):
    write_columns(tmp_path / "decision.txt", decision_columns(DELAYS_S, early=0.2e-9))
    delays = bisection.decision_times(read_wrdata(tmp_path / "decision.txt"))
    assert min(delays) == pytest.approx(0.7e-9, abs=5e-12)


def test_down_decisions_are_timed_on_dn(tmp_path):
    write_columns(tmp_path / "decision.txt", decision_columns(DELAYS_S, outputs="dn"))
    delays = bisection.decision_times(read_wrdata(tmp_path / "decision.txt"))
    assert delays == pytest.approx(DELAYS_S, abs=5e-12)


def test_both_outputs_rising_fails(tmp_path):
    columns = decision_columns(DELAYS_S)
    columns["v(dn3)"] = columns["v(up3)"].copy()
    write_columns(tmp_path / "decision.txt", columns)
    with pytest.raises(MeasurementError, match="comparator 3 raised 2"):
        bisection.decision_times(read_wrdata(tmp_path / "decision.txt"))


def test_falling_output_is_no_decision(tmp_path):
    columns = decision_columns(DELAYS_S)
    columns["v(up4)"] = SUPPLY - columns["v(up4)"]
    write_columns(tmp_path / "decision.txt", columns)
    with pytest.raises(MeasurementError, match="comparator 4 raised 0"):
        bisection.decision_times(read_wrdata(tmp_path / "decision.txt"))


def test_known_kick():
    columns = decision_columns(DELAYS_S, kicks=[("inn3", 0.75e-9, -0.8e-3)])
    peak, delay = bisection.kickback(columns)
    assert peak == pytest.approx(-0.8e-3, abs=0.02e-3)
    assert delay == pytest.approx(0.75e-9, abs=10e-12)


@pytest.mark.parametrize("first, second", [(0.5e-3, -0.9e-3), (-0.9e-3, 0.5e-3)])
def test_largest_kick_wins(first, second):
    columns = decision_columns(DELAYS_S, kicks=[("inp2", 0.4e-9, first), ("inn5", 1.1e-9, second)])
    peak, delay = bisection.kickback(columns)
    assert peak == pytest.approx(-0.9e-3, abs=0.02e-3)
    assert delay == pytest.approx(0.4e-9 if first < 0 else 1.1e-9, abs=10e-12)


def test_kick_counts_from_the_last_strobe():
    columns = decision_columns(DELAYS_S, kicks=[("inp1", -50e-9, 5e-3), ("inp6", 0.3e-9, 0.2e-3)])
    peak, delay = bisection.kickback(columns)
    assert peak == pytest.approx(0.2e-3, abs=0.02e-3)
    assert delay == pytest.approx(0.3e-9, abs=10e-12)


def test_missing_input_pin_fails():
    columns = decision_columns(DELAYS_S)
    del columns["v(inn4)"]
    with pytest.raises(MeasurementError, match="no column v\\(inn4\\)"):
        bisection.kickback(columns)


def write_run(folder, delays, outputs="up"):
    thresholds = [nominal + offset for nominal, offset in zip(bisection.NOMINAL_V, OFFSETS_V)]
    write_columns(folder / "bisection.txt", bisection_columns(thresholds))
    write_columns(folder / "decision.txt", decision_columns(delays, outputs=outputs))


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


@pytest.mark.parametrize("worst, outputs", [(1, "up"), (5, "up"), (2, "dn")])
def test_main_prints_errors_and_worst_delay(run_folder, capsys, worst, outputs):
    delays = list(DELAYS_S)
    delays[worst] = 1.9e-9
    write_run(run_folder, delays, outputs)
    bisection.main()
    printed = figures(capsys.readouterr().out)
    for number, offset in enumerate(OFFSETS_V, start=1):
        assert printed[f"error_{number}_mv"] == pytest.approx(offset * 1e3, abs=0.13)
    assert printed["decision_ns"] == pytest.approx(1.9, abs=0.01)
    assert printed["kick_mv"] == pytest.approx(0.0, abs=1e-6)


def test_main_prints_kick_in_millivolts_and_nanoseconds(run_folder, capsys):
    write_run(run_folder, DELAYS_S)
    columns = decision_columns(DELAYS_S, kicks=[("inp4", 0.65e-9, 1.2e-3)])
    write_columns(run_folder / "decision.txt", columns)
    bisection.main()
    printed = figures(capsys.readouterr().out)
    assert printed["kick_mv"] == pytest.approx(1.2, abs=0.02)
    assert printed["kick_ns"] == pytest.approx(0.65, abs=0.01)


def test_missing_decision_record_fails(run_folder):
    write_run(run_folder, DELAYS_S)
    (run_folder / "decision.txt").unlink()
    with pytest.raises(MeasurementError, match="no such record"):
        bisection.main()


def test_garbled_record_fails(run_folder):
    write_run(run_folder, DELAYS_S)
    (run_folder / "bisection.txt").write_text((CASES / "bisection_garbled.txt").read_text())
    with pytest.raises(MeasurementError):
        bisection.main()


def test_record_without_a_comparator_fails(run_folder):
    write_run(run_folder, DELAYS_S)
    columns = bisection_columns(bisection.NOMINAL_V)
    for name in ("tried6", "d6", "up6", "dn6"):
        del columns[name]
    write_columns(run_folder / "bisection.txt", columns)
    with pytest.raises(MeasurementError, match="no column tried6"):
        bisection.main()


def test_mismatch_sample_prints_thresholds_without_a_decision_record(run_folder, capsys):
    thresholds = [nominal + offset for nominal, offset in zip(bisection.NOMINAL_V, OFFSETS_V)]
    write_columns(run_folder / "bisection.txt", bisection_columns(thresholds, mismatch=1.0))
    bisection.main()
    printed = figures(capsys.readouterr().out)
    assert printed["error_3_mv"] == pytest.approx(OFFSETS_V[2] * 1e3, abs=0.13)
    assert "decision_ns" not in printed and "kick_mv" not in printed


def test_unclear_mismatch_switch_fails(run_folder):
    write_run(run_folder, DELAYS_S)
    columns = bisection_columns(bisection.NOMINAL_V)
    columns["mismatch"][3] = 1.0
    write_columns(run_folder / "bisection.txt", columns)
    with pytest.raises(MeasurementError, match="mismatch switch"):
        bisection.main()


def test_record_without_the_mismatch_switch_fails(run_folder):
    write_run(run_folder, DELAYS_S)
    columns = bisection_columns(bisection.NOMINAL_V)
    del columns["mismatch"]
    write_columns(run_folder / "bisection.txt", columns)
    with pytest.raises(MeasurementError, match="no column mismatch"):
        bisection.main()
