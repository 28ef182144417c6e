import os

from measure.bisection import COMPARATORS, threshold
from measure.records import MeasurementError, emit, main_guard, read_wrdata, run_folder

# input common modes of the deck, in mV, and the one the others are referred to
LEVELS_MV = (850, 900, 950)
REFERENCE_MV = 900


def thresholds(record):
    return [threshold(record, number) for number in COMPARATORS]


def moves(records):
    """Move of each threshold from its value at the reference common mode, in volts, by level."""
    if REFERENCE_MV not in records:
        raise MeasurementError(f"no bisection at the reference common mode of {REFERENCE_MV} mV")
    reference = thresholds(records[REFERENCE_MV])
    return {level: [value - base for value, base in zip(thresholds(record), reference)]
            for level, record in records.items() if level != REFERENCE_MV}


def largest(values):
    return max(values, key=abs)


def main():
    folder = run_folder()
    records = {level: read_wrdata(os.path.join(folder, f"bisection_{level}.txt")) for level in LEVELS_MV}
    shifts = moves(records)

    for level in LEVELS_MV:
        if level != REFERENCE_MV:
            emit(f"shift_{level}_mv", largest(shifts[level]) * 1e3)
    emit("shift_mv", max(abs(value) for values in shifts.values() for value in values) * 1e3)


if __name__ == "__main__":
    main_guard(main)
