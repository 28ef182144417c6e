import numpy as np
import pytest

from measure import aperture, gain_trim, settling
from measure.conversions import DITHER_STEPS, dac_level
from measure.records import MeasurementError

VDD = 1.8
TFIRST = 30e-9
PERIOD = 50e-9
THRESHOLDS = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)


def clocks(time, count):
    phase = (time - TFIRST) % PERIOD
    started = (time >= TFIRST) & (time < TFIRST + count * PERIOD)
    return (np.where(started & (phase < 25.6e-9), 0.0, VDD),
            np.where(started & (phase > 0.4e-9) & (phase < 25e-9), VDD, 0.0))


def stage_vectors(time, vin, array_delay, comparator_delays, count):
    """A stage that holds the input array_delay after each edge and in which comparator k decides on it
    comparator_delays[k - 1] after, dither low, with the ideal residue at its outputs from 2 ns after the edge."""
    record = {"time": time}
    record["v(ckt)"], record["v(ckb)"] = clocks(time, count)
    record["v(vinp)"] = 0.9 + vin / 2
    record["v(vinn)"] = 0.9 - vin / 2
    record["v(vrefp)"] = np.full_like(time, 1.3)
    record["v(vrefn)"] = np.full_like(time, 0.5)
    for name in ("v(dith2)", "v(dith1)", "v(dith0)"):
        record[name] = np.zeros_like(time)
    residue = np.zeros_like(time)
    codes = np.zeros_like(time)
    for index in range(count):
        edge = TFIRST + index * PERIOD
        held = np.interp(edge + array_delay, time, vin)
        code = sum(np.interp(edge + delay, time, vin) > threshold
                   for delay, threshold in zip(comparator_delays, THRESHOLDS))
        inner = 0 < code < 6
        value = 4 * (held - dac_level(code) + (np.sum(DITHER_STEPS) if inner else 0.0))
        window = (time >= edge + 2e-9) & (time < edge + PERIOD + 2e-9)
        residue[window] = value
        codes[window] = code
    for bit in range(6):
        record[f"v(d{bit})"] = np.where(codes > bit, VDD, 0.0)
    record["v(vresp)"] = 1.1 + residue / 2
    record["v(vresn)"] = 1.1 - residue / 2
    return record


# the pins cross about 0.1 ns after the source, as through the bench's 100 ohm into the arrays
PIN_LAG = 100e-12


def aperture_stage(array_delay, comparator_delays, lose_conversion=False):
    def simulate(wave, plans):
        records = []
        for plan in plans:
            points = aperture.waveform(plan)
            time = np.arange(0, TFIRST + len(plan) * PERIOD, 5e-12)
            vin = np.interp(time - PIN_LAG, [point[0] for point in points], [point[1] for point in points])
            count = len(plan) - 1 if lose_conversion and wave == 1 else len(plan)
            records.append(stage_vectors(time, vin, array_delay, comparator_delays, count))
        return records
    return simulate


def bisected(simulate):
    """The brackets, and the array's delays read through a calibration deck run apart from the waves."""
    brackets, decks = aperture.search(simulate, VDD)
    lines = aperture.calibration(simulate(0, [aperture.calibration_plan()])[0], VDD)
    return brackets, aperture.array_delays(decks, lines, VDD)


def test_aperture_skew_known_with_its_sign():
    brackets, sampled = bisected(aperture_stage(100e-12, (230e-12,) * 6))
    comparators, skews, array, spread = aperture.skew(brackets, sampled)
    # the record's clock crosses half the supply 2.5 ps before the edge, between its 5 ps points
    assert array == pytest.approx(100e-12, abs=5e-12)
    assert spread < 2e-12
    for number in (1, 4, 6):
        assert comparators[number] == pytest.approx(230e-12, abs=5e-12)
        assert skews[number] == pytest.approx(130e-12, abs=6e-12)


def test_aperture_worst_skew_is_the_farthest_comparator_in_either_order():
    early_first = (150e-12, 0, 0, 180e-12, 0, 260e-12)
    brackets, sampled = bisected(aperture_stage(200e-12, early_first))
    skews = aperture.skew(brackets, sampled)[1]
    assert aperture.worst(skews) == pytest.approx(60e-12, abs=6e-12)
    late_first = (90e-12, 0, 0, 180e-12, 0, 260e-12)
    brackets, sampled = bisected(aperture_stage(200e-12, late_first))
    skews = aperture.skew(brackets, sampled)[1]
    assert aperture.worst(skews) == pytest.approx(-110e-12, abs=6e-12)


def test_aperture_short_deck_fails():
    with pytest.raises(MeasurementError):
        aperture.search(aperture_stage(100e-12, (230e-12,) * 6, lose_conversion=True), VDD)


def test_aperture_missing_record_fails():
    stage = aperture_stage(100e-12, (230e-12,) * 6)
    with pytest.raises(MeasurementError):
        aperture.search(lambda wave, plans: stage(wave, plans)[:-1], VDD)


def settling_record(tau, step_start=10e-9):
    """Two conversions; every comparator decides 1.5 ns after the second edge and the residue then
    moves from -0.8 to +0.8 V with one time constant."""
    time = np.arange(0, 400e-9, 10e-12)
    record = {"time": time}
    second = TFIRST + PERIOD
    record["v(ckt)"] = np.where((time < TFIRST) | ((time > TFIRST + 25.6e-9) & (time < second)), VDD, 0.0)
    decided = second + 1.5e-9
    for index in range(1, 7):
        record[f"v(xstage.up{index})"] = np.where(time > decided, VDD, 0.0)
        record[f"v(xstage.dn{index})"] = np.zeros_like(time)
    residue = np.where(time < decided, -0.8, 0.8 - 1.6 * np.exp(-(time - decided) / tau))
    record["v(vresp)"] = 1.1 + residue / 2
    record["v(vresn)"] = 1.1 - residue / 2
    return record


def test_settling_report_known_from_the_budget(tmp_path, monkeypatch, raw_writer, capsys):
    # the budget's time constant of 2.8 ns leaves 1.6 V exp(-22 / 2.8) after 22 ns
    raw_writer(tmp_path / "settling.raw", settling_record(2.8e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    settling.report()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_error_mv"]) == pytest.approx(1.6e3 * np.exp(-22 / 2.8), rel=5e-3)
    assert float(figures["decision_ns"]) == pytest.approx(1.5, abs=0.02)
    assert float(figures["step_v"]) == pytest.approx(1.6, abs=1e-3)


def test_settling_report_without_its_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasurementError):
        settling.report()


# the gain 2% low at 0.85 V of input common mode and 4% high at 0.95 V
COMMON_MODE_SCALE = {0.9: 1.0, 0.85: 0.98, 0.95: 1.04}


def gain_report(monkeypatch, capsys, temp, drift):
    """The trim's report with each code's gain typed from the trim's steps, 0.87% at the bottom."""
    gains = {code: 3.72 * 1.0087 ** code for code in range(16)}
    calls = []

    def stage_gains(codes, run_temp, run_vdd, prefix):
        calls.append((tuple(codes), run_temp, run_vdd))
        scale = 1.0 if (run_temp, run_vdd) == (27, 1.8) else 1 + drift
        return [gains[code] * scale for code in codes]

    def corner_gains(code, run_temp, run_vdd, levels):
        calls.append(((code,), run_temp, run_vdd, tuple(levels)))
        scale = 1.0 if (run_temp, run_vdd) == (27, 1.8) else 1 + drift
        return [gains[code] * scale * COMMON_MODE_SCALE[level] for level in levels]

    monkeypatch.setattr(gain_trim, "stage_gains", stage_gains)
    monkeypatch.setattr(gain_trim, "corner_gains", corner_gains)
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8" if temp == 27 else "1.71")
    gain_trim.report()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {name: float(value) for name, value in figures.items()}, calls


def test_gain_trim_report_holds_the_code_from_27_c(monkeypatch, capsys):
    figures, calls = gain_report(monkeypatch, capsys, -20, -0.004)
    assert figures["trim_code"] == 8
    assert figures["gain_27c"] == pytest.approx(3.72 * 1.0087 ** 8, rel=1e-5)
    assert figures["residue_gain"] == pytest.approx(3.72 * 1.0087 ** 8 * 0.996, rel=1e-5)
    assert figures["gain_drift_pct"] == pytest.approx(0.4, rel=1e-4)
    assert figures["gain_low_common_mode"] == pytest.approx(3.72 * 1.0087 ** 8 * 0.996 * 0.98, rel=1e-5)
    assert figures["gain_high_common_mode"] == pytest.approx(3.72 * 1.0087 ** 8 * 0.996 * 1.04, rel=1e-5)
    assert calls[-1] == ((8,), -20.0, 1.71, (0.9, 0.85, 0.95))


def test_gain_trim_report_at_27_c_reuses_the_trimmed_gain(monkeypatch, capsys):
    figures, calls = gain_report(monkeypatch, capsys, 27, 0.0)
    assert figures["gain_drift_pct"] == 0
    assert figures["gain_low_common_mode"] == pytest.approx(3.72 * 1.0087 ** 8 * 0.98, rel=1e-5)
    assert figures["gain_high_common_mode"] == pytest.approx(3.72 * 1.0087 ** 8 * 1.04, rel=1e-5)
    assert all(call[1] == 27 for call in calls)
    assert calls[-1] == ((8,), 27.0, 1.8, (0.85, 0.95))
