import numpy as np
import pytest

from measure.array_timing import measure, timing
from measure.records import MeasurementError

VDD = 1.8
EDGES = [50e-9, 100e-9, 150e-9, 200e-9]
STARTS = [25.6e-9, 75.6e-9, 125.6e-9, 175.6e-9]


def ramp(time, points):
    when, level = zip(*points)
    return np.interp(time, when, level)


def record(charges=(0.1e-12, 0.1e-12, 0.1e-12), dips=(0.05, 0.05, 0.05), dac_on=1.0e-9, switch_off=0.6e-9):
    time = np.arange(0, 230e-9, 10e-12)
    clock, reset, gate, dac = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    for start, edge in zip(STARTS, EDGES):
        clock += [(start, 0), (start + 50e-12, VDD), (edge, VDD), (edge + 50e-12, 0)]
        reset += [(start, 0), (start + 0.2e-9, 1.8), (edge + 0.1e-9, 1.8), (edge + 0.2e-9, 0)]
        gate += [(start + 0.2e-9, 0), (start + 0.4e-9, 1.5), (edge + switch_off - 0.1e-9, 1.5), (edge + switch_off + 0.1e-9, 0)]
        dac += [(start + 0.05e-9, VDD), (start + 0.15e-9, 0), (edge + dac_on - 0.05e-9, 0), (edge + dac_on + 0.05e-9, VDD)]
    current = np.zeros_like(time)
    source = np.full_like(time, 0.9)
    for start, charge, dip in zip(STARTS[1:], charges, dips):
        pulse = (time >= start + 0.5e-9) & (time < start + 0.6e-9)
        current[pulse] = charge / 0.1e-9
        source -= dip * np.exp(-(((time - start - 1e-9) / 0.2e-9) ** 2))
    vcma = np.full_like(time, 1.0)
    return {"time": time, "v(ckt)": ramp(time, clock), "v(vin)": source, "v(vcma)": vcma, "i(vmeter)": current,
            "v(xarray.tgate)": vcma + ramp(time, reset), "v(xswitch.gate)": source + ramp(time, gate),
            "v(xarray.sp1)": ramp(time, dac)}


def test_known_answers():
    charge, floating, gap, dip = timing(record(), VDD)
    assert charge == pytest.approx(0.1e-12, rel=0.02)
    # top plates open 0.183 ns after the edge, the switch 0.66 ns, the dac 1.0 ns; the track switch closes 0.14 ns after the dac lets go
    assert floating == pytest.approx(1.0e-9 - 0.1833e-9, abs=5e-12)
    assert gap == pytest.approx(0.14e-9, abs=5e-12)
    assert dip == pytest.approx(0.05, rel=0.05)


@pytest.mark.parametrize("charges", [(0.1e-12, 0.3e-12, 0.2e-12), (0.3e-12, 0.2e-12, 0.1e-12)])
def test_worst_charge_in_either_order(charges):
    assert timing(record(charges=charges), VDD)[0] == pytest.approx(0.3e-12, rel=0.02)


def test_dac_before_the_switch_opens_gives_a_negative_gap():
    gap = timing(record(dac_on=0.4e-9, switch_off=0.8e-9), VDD)[2]
    assert gap == pytest.approx(0.4e-9 - 0.86e-9, abs=5e-12)


def test_missing_column_fails():
    broken = record()
    del broken["v(xarray.sp1)"]
    with pytest.raises(MeasurementError):
        timing(broken, VDD)


def test_too_few_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        measure(str(tmp_path), VDD)
