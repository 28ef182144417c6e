import numpy as np
import pytest

from measure import noise
from measure.records import MeasurementError

TEMPERATURE = 85.0
KT = noise.BOLTZMANN * (TEMPERATURE + 273.15)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.logspace(3, 10, 701)
    density = np.full_like(frequency, 50e-9)
    expected = 50e-9 * np.sqrt(1e10 - 1e4)
    assert noise.integrated(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_single_pole_noise_is_kt_over_c():
    resistance, capacitance = 10e3, 1e-12
    frequency = np.logspace(4, 12, 8001)
    corner = 1 / (2 * np.pi * resistance * capacitance)
    density = np.sqrt(4 * KT * resistance / (1 + (frequency / corner) ** 2))
    assert noise.integrated(frequency, density) ** 2 == pytest.approx(KT / capacitance, rel=1e-2)


def test_noise_budget_at_85_c():
    # the architecture's budget: amplifier 150, sampling kT/C on 2.0 pF 70, backend on 100 fF over 4 79 uV rms
    _, sampling_only = noise.input_noise(0.0, 4.0, TEMPERATURE, 2.0e-12, 1.0)
    _, backend_only = noise.input_noise(0.0, 4.0, TEMPERATURE, 1.0, 100e-15)
    amplifier, total = noise.input_noise(600e-6, 4.0, TEMPERATURE, 2.0e-12, 100e-15)
    assert amplifier == pytest.approx(150e-6, abs=0.5e-6)
    assert sampling_only == pytest.approx(70e-6, abs=1e-6)
    assert backend_only == pytest.approx(79e-6, abs=1e-6)
    assert total == pytest.approx(np.sqrt(150e-6 ** 2 + 70e-6 ** 2 + 79e-6 ** 2), abs=1e-6)


def test_smaller_capacitors_at_the_corner_add_noise():
    # 11% less capacitance, as at the low cap corner, gives 5.5% more kT/C noise
    _, nominal = noise.input_noise(0.0, 4.0, TEMPERATURE, 2.0e-12, 1.0)
    _, low = noise.input_noise(0.0, 4.0, TEMPERATURE, 0.89 * 2.0e-12, 1.0)
    assert low / nominal == pytest.approx(1 / np.sqrt(0.89), rel=1e-9)


def test_corner_capacitances_from_the_record():
    record = {"sampleunitc": np.array([0.89 * 2.0e-12 / 32]), "backendc": np.array([90e-15])}
    sampling, backend = noise.corner_capacitances(record)
    assert sampling == pytest.approx(0.89 * 2.0e-12, rel=1e-12)
    assert backend == pytest.approx(90e-15, rel=1e-12)


@pytest.mark.parametrize("unit, backend", [(0.0, 98e-15), (60e-15, -98e-15), (60e-12, 98e-15)])
def test_broken_capacitance_reading_fails(unit, backend):
    with pytest.raises(MeasurementError):
        noise.corner_capacitances({"sampleunitc": np.array([unit]), "backendc": np.array([backend])})


def test_negative_gain_fails():
    with pytest.raises(MeasurementError):
        noise.input_noise(600e-6, -4.0, TEMPERATURE, 2.0e-12, 100e-15)


def test_silent_resistor_is_caught():
    unit_dc = {"i-sweep": np.array([5e-6, 10e-6, 15e-6]), "unitv": np.array([8.5e-3, 17e-3, 25.5e-3])}
    thermal = np.sqrt(4 * KT * 1700)
    good = noise.resistor_noise_ratio(unit_dc, {"onoise_spectrum": np.full(3, thermal)}, TEMPERATURE)
    silent = noise.resistor_noise_ratio(unit_dc, {"onoise_spectrum": np.full(3, thermal / 100)}, TEMPERATURE)
    assert good == pytest.approx(1.0, rel=1e-9)
    assert silent < 1e-3


def test_falling_frequencies_fail():
    frequency = np.array([1e5, 1e6, 1e5, 1e7])
    with pytest.raises(MeasurementError):
        noise.integrated(frequency, np.full(4, 1e-8))


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(MeasurementError):
        noise.main()
