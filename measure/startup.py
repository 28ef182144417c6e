"""Start-up time of the constant-gm bias after each supply ramp and after a release from zero current."""

import os

import numpy as np

from measure.records import MeasurementError, column, crossings, emit, main_guard, read_wrdata, run_folder

CASES = (("ramp_10ns", 1), ("ramp_1us", 2), ("ramp_1ms", 3), ("release", 4))
SUPPLY_FRACTION = 0.95
BAND = 0.05
# the core sits about 0.1 V across rb when running and at microvolts when off
RUNNING = 0.01


def supply_time(time, supply):
    """When the supply first reaches 95% of its final value."""
    level = SUPPLY_FRACTION * supply[-1]
    if supply[0] >= level:
        return float(time[0])
    rising = crossings(time, supply, level, "rise")
    if len(rising) == 0:
        raise MeasurementError("the supply never reaches 95% of its final value")
    return float(rising[0])


def reference_level(finals):
    """The median of the copies' final levels, which a copy stuck at low current cannot pull along."""
    finals = np.asarray(finals, dtype=float)
    if finals.size < 3:
        raise MeasurementError("at least three copies are needed to judge each against the others")
    return float(np.median(finals))


def settle_time(time, bias, reference, band=BAND):
    """When the bias enters and stays within the band around the reference; the record's end if it never does."""
    if reference < RUNNING:
        return float(time[-1])
    outside = np.nonzero(np.abs(bias / reference - 1) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1])
    return float(time[last + 1])


def startup(time, supply, bias, reference):
    return max(0.0, settle_time(time, bias, reference) - supply_time(time, supply))


def main():
    record = read_wrdata(os.path.join(run_folder(), "startup.txt"))
    time = column(record, "time")
    biases = {index: column(record, f"bias{index}") for _, index in CASES}
    reference = reference_level([bias[-1] for bias in biases.values()])
    emit("bias_reference_v", reference)
    worst = 0.0
    for name, index in CASES:
        seconds = startup(time, column(record, f"supply{index}"), biases[index], reference)
        emit(f"startup_{name}_us", 1e6 * seconds)
        worst = max(worst, seconds)
    emit("startup_us", 1e6 * worst)


if __name__ == "__main__":
    main_guard(main)
