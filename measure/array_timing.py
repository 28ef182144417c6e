"""Phase timing of the sampler and array: charge drawn from VCMA, float time and break-before-make."""

import glob
import os
import re

import numpy as np

from measure.records import MeasurementError, column, crossings, emit, main_guard, read_wrdata, run_folder

LEAST_LEVELS = 3
LEAD_IN = 1

# a device counts as off below this gate overdrive
OFF_OVERDRIVE = 0.3


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def first_after(times, start, what):
    later = times[times > start]
    if not later.size:
        raise MeasurementError(f"no {what} after {start * 1e9:.2f} ns")
    return later[0]


def phases(record, vdd):
    """Track starts and the sampling edges that end them, lead-in conversion dropped."""
    time = column(record, "time")
    clock = column(record, "v(ckt)")
    rises = crossings(time, clock, vdd / 2, "rise")
    falls = crossings(time, clock, vdd / 2, "fall")
    pairs = []
    for rise in rises:
        ends = falls[falls > rise]
        if ends.size:
            pairs.append((rise, ends[0]))
    pairs = pairs[LEAD_IN:]
    if len(pairs) < 2:
        raise MeasurementError(f"{len(pairs)} full track phases after the lead-in, at least 2 needed")
    return pairs


def timing(record, vdd):
    """Worst VCMA charge a track phase (C), float time (s), break-before-make gap (s) and input dip (V)."""
    time = column(record, "time")
    source = column(record, "v(vin)")
    vcma = column(record, "v(vcma)")
    current = column(record, "i(vmeter)")
    reset_overdrive = column(record, "v(xarray.tgate)") - vcma
    switch_overdrive = column(record, "v(xswitch.gate)") - source
    dac = column(record, "v(xarray.sp1)")

    top_open = crossings(time, reset_overdrive, OFF_OVERDRIVE, "fall")
    switch_off = crossings(time, switch_overdrive, OFF_OVERDRIVE, "fall")
    switch_on = crossings(time, switch_overdrive, OFF_OVERDRIVE, "rise")
    dac_on = crossings(time, dac, vdd / 2, "rise")
    dac_off = crossings(time, dac, vdd / 2, "fall")

    charge, floating, gap, dip = [], [], [], []
    for start, edge in phases(record, vdd):
        inside = (time >= start) & (time <= edge)
        charge.append(np.trapezoid(current[inside], time[inside]))

        opened = first_after(top_open, edge - 1e-9, "top-plate opening")
        connected = first_after(dac_on, edge - 1e-9, "dac connection")
        floating.append(connected - opened)
        gap.append(connected - first_after(switch_off, edge - 1e-9, "track switch opening"))
        gap.append(first_after(switch_on, start - 1e-9, "track switch closing")
                   - first_after(dac_off, start - 1e-9, "dac release"))

        before = np.interp(start - 0.5e-9, time, source)
        early = (time >= start) & (time <= start + 3e-9)
        dip.append(before - np.min(source[early]))
    return max(charge), max(floating), min(gap), max(dip)


def measure(folder, vdd):
    paths = sorted(glob.glob(os.path.join(folder, "timing_*.txt")))
    if len(paths) < LEAST_LEVELS:
        raise MeasurementError(f"{len(paths)} timing records in {folder}, at least {LEAST_LEVELS} needed")
    results = np.array([timing(read_wrdata(path), vdd) for path in paths])
    return results[:, 0].max(), results[:, 1].max(), results[:, 2].min(), results[:, 3].max()


def main():
    charge, floating, gap, dip = measure(run_folder(), supply())
    emit("vcma_charge_pc", charge * 1e12)
    emit("float_ns", floating * 1e9)
    emit("make_gap_ns", gap * 1e9)
    emit("input_dip_mv", dip * 1e3)


if __name__ == "__main__":
    main_guard(main)
