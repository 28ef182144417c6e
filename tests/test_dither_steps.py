import numpy as np
import pytest

from measure.dither_steps import held, steps, worst_error
from measure.records import MeasurementError

GAIN = 0.9


def values(errors=(0.0, 0.0, 0.0), sign=1):
    code1, code5 = -0.4 * GAIN, 0.4 * GAIN
    lows = [code5 - sign * 2 * ideal * (1 + error) * GAIN for ideal, error in zip((25e-3, 12.5e-3, 6.25e-3), errors)]
    return np.array([code1, code5] + lows)


def test_known_steps():
    found = steps(values((0.001, -0.002, 0.0)))
    assert found["d2"] == pytest.approx(25.025e-3, rel=1e-6)
    assert found["d1"] == pytest.approx(12.475e-3, rel=1e-6)
    assert found["d0"] == pytest.approx(6.25e-3, rel=1e-6)
    assert worst_error(found) == (pytest.approx(0.2), "d1")


@pytest.mark.parametrize("errors, name", [((0.001, 0.0, -0.003), "d0"), ((-0.003, 0.0, 0.001), "d2")])
def test_worst_step_in_either_order(errors, name):
    error, worst = worst_error(steps(values(errors)))
    assert error == pytest.approx(0.3)
    assert worst == name


def test_dither_against_the_dac_fails():
    with pytest.raises(MeasurementError):
        steps(values(sign=-1))


def test_held_values_from_a_record():
    time = np.arange(0, 330e-9, 20e-12)
    clock = np.where((time % 50e-9) > 25.6e-9, 1.8, 0.0)
    top = np.zeros_like(time)
    levels = values((0.001, 0.0, 0.0))
    for index, level in enumerate(levels):
        top[time > 100e-9 + 50e-9 * index] = level
    record = {"time": time, "v(ckt)": clock, "v(topp)": top / 2, "v(topn)": -top / 2}
    assert held(record) == pytest.approx(levels, abs=1e-9)


def test_short_record_fails():
    time = np.arange(0, 120e-9, 20e-12)
    clock = np.where((time % 50e-9) > 25.6e-9, 1.8, 0.0)
    record = {"time": time, "v(ckt)": clock, "v(topp)": 0 * time, "v(topn)": 0 * time}
    with pytest.raises(MeasurementError):
        held(record)
