import numpy as np
import pytest

from measure.aperture import (COMPARATORS, HALVINGS, SEARCH, early, instant, narrow, searches, skew, wave_plans,
                              waveform, worst)
from measure import aperture
from measure.records import MeasurementError


LAG = 105e-12


def bisect(sampled_at, brackets=None):
    """The searches run against ideal comparators that all sample at sampled_at after the edge, with the
    pins crossing LAG after the source."""
    brackets = brackets or searches()
    for _ in range(HALVINGS):
        for plan in wave_plans(brackets):
            for kind, level, offset in plan[1:]:
                number = next(key for key, value in COMPARATORS.items() if value == level)
                crossed = offset + LAG
                brackets[number, kind] = narrow(brackets[number, kind], offset, crossed, crossed < sampled_at)
    return brackets


def test_bisection_finds_a_known_instant_at_the_pins_to_10_ps():
    brackets = bisect(163e-12)
    for low, high in brackets.values():
        assert high[1] - low[1] == pytest.approx(10e-12)
        assert instant([low, high]) == pytest.approx(163e-12, abs=5e-12)


def test_instant_beyond_the_search_fails():
    for sampled_at in (SEARCH[0] + LAG - 50e-12, SEARCH[1] + LAG + 50e-12):
        brackets = bisect(sampled_at)
        with pytest.raises(MeasurementError):
            instant(brackets[4, "rise"])


def test_decision_reads_the_comparator_and_the_ramp_direction():
    # comparator 4 is high from code 4 on
    assert early(4, 4, True) and not early(3, 4, True)
    assert early(3, 4, False) and not early(4, 4, False)
    assert early(1, 1, True) and early(5, 6, False)


def test_ramp_in_a_far_code_fails():
    with pytest.raises(MeasurementError):
        early(2, 4, True)


def test_ramp_outside_its_bracket_fails():
    with pytest.raises(MeasurementError):
        narrow([(0.0, None), (100e-12, None)], 150e-12, 250e-12, True)


def pins(low, high):
    return [(low - LAG, low), (high - LAG, high)]


def test_skew_is_the_mean_of_both_directions_against_the_array():
    brackets = {(number, kind): pins(100e-12, 110e-12) for number in COMPARATORS for kind in ("rise", "fall")}
    brackets[6, "rise"] = pins(300e-12, 310e-12)
    brackets[6, "fall"] = pins(100e-12, 110e-12)
    comparators, skews, array, spread = skew(brackets, [200e-12, 240e-12])
    assert array == pytest.approx(220e-12) and spread == pytest.approx(20e-12)
    assert comparators[6] == pytest.approx(205e-12)
    assert skews[4] == pytest.approx(-115e-12) and skews[6] == pytest.approx(-15e-12)


def test_worst_skew_in_either_order():
    assert worst({1: -30e-12, 4: 80e-12, 6: 10e-12}) == pytest.approx(80e-12)
    assert worst({1: 80e-12, 4: -30e-12, 6: -95e-12}) == pytest.approx(-95e-12)


def test_too_few_array_ramps_fail():
    with pytest.raises(MeasurementError):
        skew(bisect(150e-12), [200e-12])


def test_waveform_crosses_threshold_at_its_offset():
    plan = wave_plans(searches())[-1]
    points = waveform(plan)
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    index = len(plan) - 1
    kind, threshold, offset = plan[index]
    edge = 30e-9 + index * 50e-9
    direction = 1 if kind == "rise" else -1
    assert threshold == pytest.approx(0.5)
    assert offset == pytest.approx(0.5 * (SEARCH[0] + SEARCH[1]))
    assert np.interp(edge + offset, times, levels) == pytest.approx(threshold)
    assert np.interp(edge + offset + 1e-9, times, levels) == pytest.approx(threshold + direction * 0.05)


def calibration_table(vin, codes, residues):
    return {"time": np.arange(len(vin)) * 50e-9, "sample": np.arange(len(vin)) * 50e-9 + 25e-9,
            "vin": np.array(vin), "code": np.array(codes), "signs": np.ones((len(vin), 3)),
            "span": np.full(len(vin), 0.8), "residue": np.array(residues)}


def test_calibration_gives_each_code_its_line(monkeypatch):
    # lead-in, then two static levels in code 3 and two in code 4, each residue 4.1 times the input plus an offset
    vin = [0.0, 0.04, 0.09, 0.11, 0.16]
    codes = [3, 3, 3, 4, 4]
    residues = [0.0] + [4.1 * v + (0.02 if c == 3 else -0.3) for v, c in zip(vin[1:], codes[1:])]
    monkeypatch.setattr(aperture, "conversion_table", lambda record, vdd: calibration_table(vin, codes, residues))
    lines = aperture.calibration({}, 1.8)
    assert lines[3] == pytest.approx((4.1, 0.02))
    assert lines[4] == pytest.approx((4.1, -0.3))


def test_calibration_with_a_lost_conversion_fails(monkeypatch):
    table = calibration_table([0.0, 0.04, 0.09, 0.11], [3, 3, 3, 4], [0.0, 0.18, 0.39, 0.15])
    monkeypatch.setattr(aperture, "conversion_table", lambda record, vdd: table)
    with pytest.raises(MeasurementError, match="lost a conversion"):
        aperture.calibration({}, 1.8)


def test_array_delays_keep_only_the_array_comparators_ramps(monkeypatch):
    results = {"a": [(1, "rise", 0.0, 1e-10, True, None), (4, "rise", 0.0, 1e-10, True, 2.1e-10)],
               "b": [(4, "fall", 0.0, 1e-10, False, 2.3e-10), (6, "fall", 0.0, 1e-10, False, None)]}
    monkeypatch.setattr(aperture, "ramp_results", lambda record, plan, lines, vdd: results[record])
    assert aperture.array_delays([(None, "a"), (None, "b")], {}, 1.8) == [2.1e-10, 2.3e-10]
    assert aperture.array_delays([(None, "b"), (None, "a")], {}, 1.8) == [2.3e-10, 2.1e-10]
