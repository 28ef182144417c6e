"""Dither steps of the arrays, input-referred through the DAC step, against 25, 12.5 and 6.25 mV."""

import os

import numpy as np

from measure.records import MeasurementError, column, crossings, emit, main_guard, read_wrdata, run_folder

# the bench's conversions after the lead-in: code 1, code 5, then code 5 with dither 2, 1 and 0 low
CONVERSIONS = 5
DAC_SPAN = 0.8
IDEAL = {"d2": 25e-3, "d1": 12.5e-3, "d0": 6.25e-3}

# read where the backend samples, 25 ns into the hold phase
READ_AT = 24.5e-9
WINDOW = 0.4e-9


def held(record):
    """Differential top-plate voltage late in each hold phase after the lead-in."""
    time = column(record, "time")
    clock = column(record, "v(ckt)")
    top = column(record, "v(topp)") - column(record, "v(topn)")
    edges = crossings(time, clock, (clock.max() + clock.min()) / 2, "fall")
    if len(edges) < CONVERSIONS + 1:
        raise MeasurementError(f"{len(edges)} sampling edges, {CONVERSIONS + 1} needed")
    values = []
    for edge in edges[1:CONVERSIONS + 1]:
        inside = (time > edge + READ_AT - WINDOW) & (time < edge + READ_AT + WINDOW)
        if not inside.any():
            raise MeasurementError(f"the record ends before the hold phase at {edge * 1e9:.1f} ns is read")
        values.append(np.mean(top[inside]))
    return np.array(values)


def steps(values):
    """Input-referred dither steps (V) by name, from the held values of the five conversions."""
    code1, code5, low2, low1, low0 = values
    span = code5 - code1
    if not abs(span) > 0.2:
        raise MeasurementError(f"the dac span reads {span * 1e3:.1f} mV at the top plates")
    result = {}
    for name, low in (("d2", low2), ("d1", low1), ("d0", low0)):
        step = (code5 - low) / 2 / span * DAC_SPAN
        if not step > 0:
            raise MeasurementError(f"dither {name} moves the top plates against the dac ({step * 1e3:.3f} mV)")
        result[name] = step
    return result


def worst_error(found):
    """Largest relative error of any dither step, in percent, and its name."""
    errors = {name: 100 * (found[name] / IDEAL[name] - 1) for name in IDEAL}
    name = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[name]), name


def main():
    found = steps(held(read_wrdata(os.path.join(run_folder(), "steps.txt"))))
    error, name = worst_error(found)
    print(f"# worst step {name}")
    for key in IDEAL:
        emit(f"{key}_mv", found[key] * 1e3)
    emit("step_error_pct", error)


if __name__ == "__main__":
    main_guard(main)
