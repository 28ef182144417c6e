"""DC transfer of the residue amplifier: gain, departure from an odd fifth-order fit, the gain trim, its drift and the offset."""

import os
import sys

import numpy as np

from measure.records import MeasurementError, column, emit, main_guard, read_wrdata, run_folder

FULL_RESIDUE = 0.8
NOMINAL_CODE = 8
CODES = 16
REFERENCE_SUPPLY = 1.8


def knee_error(vin, residue, full=FULL_RESIDUE):
    """Largest departure, in volts, of the residue from a least-squares v, v^3, v^5 fit over |residue| <= full."""
    if residue.min() > -full or residue.max() < full:
        raise MeasurementError(f"the sweep does not reach a residue of +-{full} V")
    inside = np.abs(residue) <= full
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points inside the full residue for a fifth-order fit")
    x, y = vin[inside], residue[inside]
    basis = np.stack([x, x ** 3, x ** 5], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(np.max(np.abs(y - basis @ coefficients)))


def code_gains(vin, residue, codes):
    """Small-signal gain at each trim code, the slope of a straight line through that code's points."""
    gains = []
    for code in range(CODES):
        mask = np.isclose(codes, code, atol=0.1)
        if np.count_nonzero(mask) < 2:
            raise MeasurementError(f"the trim record has fewer than two points at code {code}")
        x, y = vin[mask], residue[mask]
        if np.ptp(x) <= 0:
            raise MeasurementError(f"the trim record has no input span at code {code}")
        gains.append(np.polyfit(x, y, 1)[0])
    return np.array(gains)


def trim_figures(gains):
    """Steps between adjacent codes, and the range as a fraction of its middle on each side."""
    steps = 100 * (gains[1:] / gains[:-1] - 1)
    middle = (gains[0] + gains[-1]) / 2
    return {
        "trim_step_max_pct": steps.max(),
        "trim_step_min_pct": steps.min(),
        "trim_range_pct": 100 * (gains[-1] - gains[0]) / (gains[-1] + gains[0]),
        "trim_middle_gain": middle,
    }


def drift(gains, reference):
    """Largest change of any code's gain against the same code at 27 C and 1.8 V, in percent, with its code."""
    change = 100 * (np.asarray(gains) / np.asarray(reference) - 1)
    code = int(np.argmax(np.abs(change)))
    return float(abs(change[code])), code


def offset(vin, residue):
    """Input-referred offset, in volts, and the gain, from a straight line through a sweep across the zero."""
    if len(vin) < 3 or np.ptp(vin) <= 0:
        raise MeasurementError("the offset sweep has no input span")
    slope, intercept = np.polyfit(vin, residue, 1)
    if slope <= 0:
        raise MeasurementError("the offset sweep has no positive gain")
    crossing = -intercept / slope
    if not vin.min() < crossing < vin.max():
        raise MeasurementError("the residue does not cross zero inside the offset sweep")
    return float(crossing), float(slope)


def main():
    folder = run_folder()
    transfer = read_wrdata(os.path.join(folder, "transfer.txt"))
    trim = read_wrdata(os.path.join(folder, "trim.txt"))

    gains = code_gains(column(trim, "v-sweep"), column(trim, "residue"), column(trim, "trimcode"))
    emit("gain", gains[NOMINAL_CODE])
    vin = column(transfer, "v-sweep")
    knee = knee_error(vin, column(transfer, "residue"))
    emit("knee_error_mv", 1e3 * knee)
    rest = np.argmin(np.abs(vin))
    emit("output_common_mode_v", column(transfer, "common")[rest])
    emit("vcma_v", column(transfer, "vcmalevel")[rest])
    for name, value in trim_figures(gains).items():
        emit(name, value)


def main_drift():
    folder = run_folder()
    trim = read_wrdata(os.path.join(folder, "trim.txt"))
    gains = code_gains(column(trim, "v-sweep"), column(trim, "residue"), column(trim, "trimcode"))
    reference = read_wrdata(os.path.join(folder, "trim_reference.txt"))
    supply = column(reference, "supply")
    if np.any(np.abs(supply - REFERENCE_SUPPLY) > 1e-6):
        raise MeasurementError("the drift's reference sweep did not run at 1.8 V")
    reference_gains = code_gains(column(reference, "v-sweep"), column(reference, "residue"),
                                 column(reference, "trimcode"))
    change, code = drift(gains, reference_gains)
    emit("gain_drift_pct", change)
    emit("gain_drift_code", code)


def main_offset():
    record = read_wrdata(os.path.join(run_folder(), "offset.txt"))
    crossing, slope = offset(column(record, "v-sweep"), column(record, "residue"))
    emit("offset_mv", 1e3 * crossing)
    emit("offset_gain", slope)


MODES = {(): main, ("offset",): main_offset, ("drift",): main_drift}

if __name__ == "__main__":
    if tuple(sys.argv[1:]) not in MODES:
        sys.exit(f"usage: python3 -m measure.transfer [offset | drift], not {' '.join(sys.argv[1:])}")
    main_guard(MODES[tuple(sys.argv[1:])])
