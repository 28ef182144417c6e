"""Track error of the backend load: the held differential residue against the input at the sampling instant."""

import os

import numpy as np

from measure.records import (MeasurementError, column, crossings, emit, main_guard, read_wrdata,
                             run_folder, value_at)

CONVERSIONS = 7
LEAD_IN = 1
HOLD_READ = 2e-9
# the switch kicks its source as it opens, so the input is read just before
INPUT_READ = -0.5e-9


def held_residue(record):
    """Differential residue held on the backend's capacitors."""
    return column(record, "v(xbackendp.hold)") - column(record, "v(xbackendn.hold)")


def track_errors(record, vdd, conversions=CONVERSIONS):
    """Held minus input differential residue at each sampling instant after the lead-in."""
    time = column(record, "time")
    instants = crossings(time, column(record, "v(ckb)"), 0.5 * vdd, "fall")
    if instants.size != conversions:
        raise MeasurementError(f"{instants.size} backend samples where {conversions} were planned")
    instants = instants[LEAD_IN:]
    residue = column(record, "v(vresp)") - column(record, "v(vresn)")
    held = held_residue(record)
    return value_at(time, held, instants + HOLD_READ) - value_at(time, residue, instants + INPUT_READ)


def report():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to a number") from None
    errors = track_errors(read_wrdata(os.path.join(run_folder(), "track.txt")), vdd)
    for index, error in enumerate(errors):
        print(f"# sample {index + LEAD_IN}: held minus input {1e3 * error:+.3f} mV")
    emit("track_error_mv", 1e3 * np.max(np.abs(errors)))


if __name__ == "__main__":
    main_guard(report)
