"""Sampling skew: the comparators' effective sampling instant against the array's, with the input moving."""

import os

import numpy as np

from measure import spice
from measure.conversions import SAVED, after_lead_in, conversion_table
from measure.records import MeasurementError, crossings, emit, main_guard, read_raw, value_at

SLOPE = 50e6
THRESHOLD = 0.1
COMPARATOR = 3
SPAN = 3e-9
OFFSETS = np.arange(-200e-12, 1000.1e-12, 100e-12)
CALIBRATION = (0.04, 0.09, 0.11, 0.16)
TFIRST = 30e-9
PERIOD = 50e-9

# a 47 ps step ceiling: with 50 ps the quiet stretches walk onto the 25 ps grid of the clock edges, and
# ngspice stopped a rounding error short of a breakpoint with "timestep too small"
CONTROL = """
.control
set filetype=binary
option klu
save {saved}
tran 20p {stop}n 0 47p
write {name}.raw
.endc
.end
"""


LEAD_IN = ("static", 0.0, 0.0)


def schedule():
    """Static calibration inputs, then ramps through the +0.1 V threshold that cross it tau after the sampling edge, rising then falling."""
    plan = [("static", level, 0.0) for level in CALIBRATION]
    plan += [("rise", THRESHOLD, offset) for offset in OFFSETS]
    plan += [("fall", THRESHOLD, offset) for offset in OFFSETS]
    return plan


def decks(plan):
    """The schedule in decks that run side by side, the calibration in one and each half of each ramp
    direction in another, every deck starting with a static lead-in conversion."""
    static = [entry for entry in plan if entry[0] == "static"]
    groups = [static]
    for kind in ("rise", "fall"):
        ramps = [entry for entry in plan if entry[0] == kind]
        half = (len(ramps) + 1) // 2
        groups += [ramps[:half], ramps[half:]]
    return [[LEAD_IN] + group for group in groups if group]


def waveform(plan, tfirst=TFIRST, period=PERIOD):
    """Breakpoints of the differential input: each conversion's level settles in its track phase."""
    points = []
    for index, (kind, level, offset) in enumerate(plan):
        edge = tfirst + index * period
        if kind == "static":
            segment = [(edge - period + 26.5e-9, level), (edge + 26e-9, level)]
        else:
            direction = 1.0 if kind == "rise" else -1.0
            start = edge + offset - SPAN
            stop = edge + offset + SPAN
            segment = [(edge - period + 26.5e-9, level - direction * SLOPE * SPAN),
                       (start, level - direction * SLOPE * SPAN),
                       (stop, level + direction * SLOPE * SPAN),
                       (edge + 26e-9, level + direction * SLOPE * SPAN)]
        if index == 0:
            segment[0] = (0.0, segment[0][1])
        points.extend(segment)
    times = np.array([time for time, _ in points])
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the input breakpoints do not advance")
    return points


def pwl(name, node, points, sign):
    values = " ".join(f"{time * 1e9:.4f}n {0.9 + sign * level / 2:.6f}" for time, level in points)
    return f"{name} {node} 0 pwl({values})\n"


def calibration_lines(table, count):
    """Per code, the straight line from residue back to the held input, from the static conversions."""
    lines = {}
    for code in (3, 4):
        chosen = [index for index in range(count) if table["code"][index] == code]
        if len(chosen) != 2:
            raise MeasurementError(f"code {code} has {len(chosen)} calibration conversions, not two")
        first, second = chosen
        slope = (table["residue"][second] - table["residue"][first]) / (table["vin"][second] - table["vin"][first])
        if not 3.0 < slope < 5.0:
            raise MeasurementError(f"code {code} has a residue gain of {slope:.3f}")
        lines[code] = (slope, table["residue"][first] - slope * table["vin"][first])
    return lines


def held_inputs(table, lines, indices):
    held = []
    for index in indices:
        code = table["code"][index]
        if code not in lines:
            raise MeasurementError(f"a ramp conversion landed in code {code}")
        slope, intercept = lines[code]
        held.append((table["residue"][index] - intercept) / slope)
    return np.array(held)


def flip_delay(crossing_delays, decisions_up, rising):
    """Delay after the sampling edge at which the comparator samples, from decisions over a sweep of crossing delays.

    A rising ramp reads up while it crossed the threshold before the comparator sampled, a falling one reads down."""
    crossing_delays = np.asarray(crossing_delays)
    early = np.asarray(decisions_up) if rising else ~np.asarray(decisions_up)
    order = np.argsort(crossing_delays)
    crossing_delays, early = crossing_delays[order], early[order]
    flips = np.nonzero(early[:-1] & ~early[1:])[0]
    if flips.size != 1 or early[flips[0] + 1:].any() or not early[:flips[0] + 1].all():
        raise MeasurementError("the decisions do not change once over the sweep")
    return 0.5 * (crossing_delays[flips[0]] + crossing_delays[flips[0] + 1])


def ramp_points(record, plan, lines, vdd):
    """Crossing and sampling delays, decisions and directions of one deck's ramp conversions."""
    table = after_lead_in(conversion_table(record, vdd))
    ramps = plan[1:]
    if len(table["vin"]) != len(ramps):
        raise MeasurementError(f"{len(table['vin'])} conversions where {len(ramps)} were planned")
    time = record["time"]
    vin = record["v(vinp)"] - record["v(vinn)"]
    held = held_inputs(table, lines, range(len(ramps)))
    sampled, crossing = [], []
    for index, (kind, _, _) in enumerate(ramps):
        edge = table["time"][index]
        window = (time > edge - 2 * SPAN) & (time < edge + 2 * SPAN)
        segment_time, segment_vin = time[window], vin[window]
        rising = kind == "rise"
        if not rising:
            segment_vin = -segment_vin
        level = held[index] if rising else -held[index]
        hits = crossings(segment_time, segment_vin, level, "rise")
        through = crossings(segment_time, segment_vin, THRESHOLD if rising else -THRESHOLD, "rise")
        if hits.size != 1 or through.size != 1:
            raise MeasurementError("a ramp does not pass its held value and the threshold once")
        sampled.append(hits[0] - edge)
        crossing.append(through[0] - edge)
    up = table["code"] > COMPARATOR
    rising = np.array([kind == "rise" for kind, _, _ in ramps])
    return np.array(sampled), np.array(crossing), up, rising


def skew(runs, vdd):
    """The comparator's and the array's sampling delays from (record, plan) pairs, the first the calibration."""
    calibration_record, calibration_plan = runs[0]
    table = after_lead_in(conversion_table(calibration_record, vdd))
    if len(table["vin"]) != len(calibration_plan) - 1:
        raise MeasurementError("the calibration deck lost a conversion")
    lines = calibration_lines(table, len(table["vin"]))
    parts = [ramp_points(record, plan, lines, vdd) for record, plan in runs[1:]]
    sampled, crossing, up, rising = (np.concatenate(values) for values in zip(*parts))
    comparator = 0.5 * (flip_delay(crossing[rising], up[rising], True)
                        + flip_delay(crossing[~rising], up[~rising], False))
    return comparator, float(np.mean(sampled)), float(np.std(sampled))


def report():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    runs = decks(schedule())
    jobs = []
    for index, plan in enumerate(runs):
        points = waveform(plan)
        stimulus = (pwl("vinp", "vinp_src", points, 1) + pwl("vinn", "vinn_src", points, -1)
                    + "vdith dith_src 0 0\nrdith2 dith_src dith2_src 1\nrdith1 dith_src dith1_src 1\n"
                    + "rdith0 dith_src dith0_src 1\n.param trim3=1 trim2=0 trim1=0 trim0=0\n")
        stop = (TFIRST + (len(plan) - 1) * PERIOD + 28e-9) * 1e9
        name = f"aperture_{index}"
        deck = ("aperture: comparators against the array with a moving input\n" + spice.header()
                + spice.netlist("benches/fixtures.spice", "benches/stage_rig.spice", "benches/stage_clocks.spice")
                + stimulus + CONTROL.format(stop=f"{stop:.1f}", saved=SAVED, name=name))
        jobs.append((deck, name))
    folder = spice.run_many(jobs)
    records = [read_raw(os.path.join(folder, f"{name}.raw")) for _, name in jobs]
    comparator, array, spread = skew(list(zip(records, runs)), vdd)
    emit("comparator_delay_ps", 1e12 * comparator)
    emit("array_delay_ps", 1e12 * array)
    emit("array_spread_ps", 1e12 * spread)
    emit("skew_ps", 1e12 * (comparator - array))


if __name__ == "__main__":
    main_guard(report)
