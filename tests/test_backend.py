import numpy as np
import pytest

from measure.backend import track_errors
from measure.records import MeasurementError

VDD = 1.8
PERIOD = 50e-9


def record(levels, held_gain=1.0, offset=0.0, falls=None):
    """Backend clock falling 25 ns into each period; the input steps at +2 ns and the hold follows it in track."""
    time = np.arange(0, PERIOD * len(levels), 0.05e-9)
    phase = np.mod(time, PERIOD)
    clock = np.where((phase > 0.4e-9) & (phase < 25e-9), VDD, 0.0)
    index = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    residue = np.asarray(levels)[index]
    held = np.zeros_like(time)
    last = 0.0
    for position in range(len(time)):
        if clock[position] > 0:
            last = residue[position] * held_gain + offset
        held[position] = last
    if falls is not None:
        clock[time > falls * PERIOD] = 0.0
    return {"time": time, "v(ckb)": clock, "v(vresp)": 1.1 + residue / 2, "v(vresn)": 1.1 - residue / 2,
            "v(xbackendp.hold)": 1.1 + held / 2, "v(xbackendn.hold)": 1.1 - held / 2}


LEVELS = [-0.8, 0.8, -0.8, 0.4, -0.4, 0.0, 0.8]


def test_known_gain_error_with_its_sign():
    errors = track_errors(record(LEVELS, held_gain=1.002), VDD)
    assert errors == pytest.approx(0.002 * np.array(LEVELS[1:]), abs=1e-9)
    errors = track_errors(record(LEVELS, held_gain=0.998), VDD)
    assert errors[0] == pytest.approx(-0.0016, abs=1e-9)
    assert errors[1] == pytest.approx(0.0016, abs=1e-9)


def test_exact_hold_gives_no_error():
    assert np.max(np.abs(track_errors(record(LEVELS), VDD))) < 1e-9


def test_wrong_count_of_samples_fails():
    with pytest.raises(MeasurementError):
        track_errors(record(LEVELS, falls=4), VDD)


def test_missing_hold_node_fails():
    broken = record(LEVELS)
    del broken["v(xbackendn.hold)"]
    with pytest.raises(MeasurementError):
        track_errors(broken, VDD)
