"""Input-referred noise of the stage at hold: amplifier noise from .noise plus the two sampling kT/C terms."""

import os

import numpy as np

from measure.records import MeasurementError, column, emit, main_guard, read_wrdata, run_folder

BOLTZMANN = 1.380649e-23
# the array samples on 32 units of 5.45 um a side
SAMPLING_UNITS = 32
LOWEST_FREQUENCY = 1e4
RESISTOR_NOISE_TOLERANCE = 0.2


def integrated(frequency, density, lowest=LOWEST_FREQUENCY):
    """RMS of a noise density in V/sqrt(Hz), integrated from lowest to the end of the record."""
    keep = frequency >= lowest
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"the noise record has no span above {lowest:g} Hz")
    if np.any(np.diff(frequency[keep]) <= 0):
        raise MeasurementError("the noise record's frequencies do not rise")
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, frequency[keep])))


def low_frequency_gain(frequency, gain, at=LOWEST_FREQUENCY):
    if frequency[0] > at:
        raise MeasurementError(f"the gain record starts above {at:g} Hz")
    return float(np.interp(at, frequency, gain))


def input_noise(output_rms, gain, temperature, sampling_capacitance, backend_capacitance):
    """Total noise at the stage input: the amplifier's, the sampling kT/C and the backend's over the gain.

    Both capacitances are a side, at the corner.
    """
    if gain <= 0:
        raise MeasurementError("the stage gain is not positive")
    if sampling_capacitance <= 0 or backend_capacitance <= 0:
        raise MeasurementError("a sampling capacitance is not positive")
    kt = BOLTZMANN * (temperature + 273.15)
    amplifier = output_rms / gain
    sampling = 2 * kt / sampling_capacitance
    backend = 2 * kt / backend_capacitance / gain ** 2
    return amplifier, float(np.sqrt(amplifier ** 2 + sampling + backend))


def corner_capacitances(record):
    """Sampling and backend capacitance a side, from the lone array unit and backend capacitor at the corner."""
    unit = float(column(record, "sampleunitc")[0])
    backend = float(column(record, "backendc")[0])
    # the kit's mim is about 2 fF/um^2, so a reading outside half to twice that is a broken analysis
    for name, value, area in (("array unit", unit, 5.45 ** 2), ("backend", backend, 7.0 ** 2)):
        if not 1e-15 * area < value < 4e-15 * area:
            raise MeasurementError(f"the {name} capacitor reads {value:.3g} F")
    return SAMPLING_UNITS * unit, backend


def resistor_noise_ratio(unit_dc, unit_noise, temperature):
    """Noise of the lone load unit against 4kTR, from its resistance in a dc sweep."""
    current, voltage = column(unit_dc, "i-sweep"), column(unit_dc, "unitv")
    if np.ptp(current) <= 0:
        raise MeasurementError("the resistor sweep has no current span")
    resistance = np.polyfit(current, voltage, 1)[0]
    density = np.median(column(unit_noise, "onoise_spectrum"))
    return float(density ** 2 / (4 * BOLTZMANN * (temperature + 273.15) * resistance))


def main():
    folder = run_folder()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_TEMP is not set to a temperature") from None

    spectrum = read_wrdata(os.path.join(folder, "spectrum.txt"))
    response = read_wrdata(os.path.join(folder, "gain.txt"))
    ratio = resistor_noise_ratio(read_wrdata(os.path.join(folder, "unit_dc.txt")),
                                 read_wrdata(os.path.join(folder, "unit_noise.txt")), temperature)
    # a resistor without its thermal noise means the noise analysis itself is broken (KLU does this)
    if abs(ratio - 1) > RESISTOR_NOISE_TOLERANCE:
        raise MeasurementError(f"the poly resistor makes {ratio:.2f} of its thermal noise")

    output_rms = integrated(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"))
    gain = low_frequency_gain(column(response, "frequency"), column(response, "stagegain"))
    sampling_capacitance, backend_capacitance = corner_capacitances(
        read_wrdata(os.path.join(folder, "capacitance.txt")))
    amplifier, total = input_noise(output_rms, gain, temperature, sampling_capacitance, backend_capacitance)
    emit("stage_gain", gain)
    emit("sampling_capacitance_pf", 1e12 * sampling_capacitance)
    emit("amplifier_noise_uv", 1e6 * amplifier)
    emit("input_noise_uv", 1e6 * total)


if __name__ == "__main__":
    main_guard(main)
