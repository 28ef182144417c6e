"""Sampling skew: the comparators' effective sampling instant against the array's, with the input moving."""

import os
import threading

import numpy as np

from measure import spice
from measure.conversions import SAVED, after_lead_in, conversion_table
from measure.records import MeasurementError, crossings, emit, main_guard, read_raw

SLOPE = 50e6
SPAN = 3e-9
CALIBRATION = (0.04, 0.09, 0.11, 0.16)
TFIRST = 30e-9
PERIOD = 50e-9

# comparators by number and threshold; the array's own instant is read on the ramps through +0.1 V,
# where the calibration conversions give the residue's line back to the held input
COMPARATORS = {1: -0.5, 4: 0.1, 6: 0.5}
ARRAY_COMPARATOR = 4
ARRAY_CODES = (3, 4)

# each comparator's instant is bisected over 640 ps of the source's crossing delay in six halvings, to a
# 10 ps bracket; the stage's pins cross about 0.1 ns after the source, through 100 ohm into the arrays.
# the outer comparators' rising and falling instants lie up to 170 ps apart, and at ff_hot the early one
# comes before the edge, so the search reaches further before the edge than after it
SEARCH = (-260e-12, 380e-12)
HALVINGS = 6
RAMPS_PER_DECK = 2
PIN_LAG = (0.0, 300e-12)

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


def calibration_plan():
    return [LEAD_IN] + [("static", level, 0.0) for level in CALIBRATION]


def searches():
    """For each comparator and ramp direction, the bracket's ends as (source delay, pin delay), the pin delay
    unknown until a ramp has been tried there."""
    return {(number, kind): [(SEARCH[0], None), (SEARCH[1], None)]
            for number in COMPARATORS for kind in ("rise", "fall")}


def wave_plans(brackets, per_deck=RAMPS_PER_DECK):
    """One ramp at the middle of every bracket, in decks that run side by side, each after a lead-in."""
    ramps = [(kind, COMPARATORS[number], 0.5 * (low[0] + high[0]))
             for (number, kind), (low, high) in sorted(brackets.items())]
    return [[LEAD_IN] + ramps[start:start + per_deck] for start in range(0, len(ramps), per_deck)]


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
    for code in ARRAY_CODES:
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


def comparator_of(level):
    for number, threshold in COMPARATORS.items():
        if abs(level - threshold) < 1e-9:
            return number
    raise MeasurementError(f"no comparator has a threshold of {level} V")


def early(code, number, rising):
    """Whether the ramp crossed the comparator's threshold before the comparator sampled it.

    Comparator k is high from code k on; a rising ramp that crossed in time reads high, a falling one low."""
    if code not in (number - 1, number):
        raise MeasurementError(f"a ramp through comparator {number} landed in code {code}")
    high = code >= number
    return high if rising else not high


def narrow(bracket, planned, crossed, crossed_first):
    """The half of the bracket that holds the instant, after a ramp whose source crossed at planned and the
    pins at crossed, after the sampling edge."""
    low, high = bracket
    if not low[0] < planned < high[0]:
        raise MeasurementError(f"a ramp at {1e12 * planned:.1f} ps lies outside its bracket")
    return [(planned, crossed), high] if crossed_first else [low, (planned, crossed)]


def instant(bracket):
    """Middle of the last bracket at the pins; an end never tried means the instant lies beyond the search."""
    low, high = bracket
    if low[1] is None or high[1] is None:
        raise MeasurementError(f"the sampling instant lies at an end of the search ({1e12 * low[0]:.0f} to "
                               f"{1e12 * high[0]:.0f} ps at the source)")
    return 0.5 * (low[1] + high[1])


def ramp_results(record, plan, lines, vdd):
    """(comparator, direction, source and pin crossing delays, crossed first, array's sampling delay or None)
    for each ramp; the array's delay needs the calibration's lines, and is None without them."""
    table = after_lead_in(conversion_table(record, vdd))
    ramps = plan[1:]
    if len(table["vin"]) != len(ramps):
        raise MeasurementError(f"{len(table['vin'])} conversions where {len(ramps)} were planned")
    time = record["time"]
    vin = record["v(vinp)"] - record["v(vinn)"]
    results = []
    for index, (kind, level, offset) in enumerate(ramps):
        number = comparator_of(level)
        rising = kind == "rise"
        edge = table["time"][index]
        window = (time > edge - 2 * SPAN) & (time < edge + 2 * SPAN)
        segment_time, segment_vin = time[window], vin[window] if rising else -vin[window]
        through = crossings(segment_time, segment_vin, level if rising else -level, "rise")
        if through.size != 1 or not PIN_LAG[0] < through[0] - edge - offset < PIN_LAG[1]:
            raise MeasurementError(f"a ramp through comparator {number} does not cross once, shortly after its source")
        sampled = None
        if number == ARRAY_COMPARATOR and lines is not None:
            held = held_inputs(table, lines, [index])[0]
            hits = crossings(segment_time, segment_vin, held if rising else -held, "rise")
            if hits.size != 1:
                raise MeasurementError("a ramp does not pass its held value once")
            sampled = hits[0] - edge
        results.append((number, kind, offset, through[0] - edge, early(table["code"][index], number, rising),
                        sampled))
    return results


def skew(brackets, sampled):
    """Each comparator's instant, the mean of its rising and falling one, against the array's mean instant."""
    if len(sampled) < 2:
        raise MeasurementError("too few ramps for the array's instant")
    array = float(np.mean(sampled))
    comparators = {number: 0.5 * (instant(brackets[number, "rise"]) + instant(brackets[number, "fall"]))
                   for number in COMPARATORS}
    skews = {number: value - array for number, value in comparators.items()}
    return comparators, skews, array, float(np.std(sampled))


def worst(skews):
    return max(skews.values(), key=abs)


def deck(plan, name):
    points = waveform(plan)
    stimulus = (pwl("vinp", "vinp_src", points, 1) + pwl("vinn", "vinn_src", points, -1)
                + "vdith dith_src 0 0\nrdith2 dith_src dith2_src 1\nrdith1 dith_src dith1_src 1\n"
                + "rdith0 dith_src dith0_src 1\n.param trim3=1 trim2=0 trim1=0 trim0=0\n")
    stop = (TFIRST + (len(plan) - 1) * PERIOD + 28e-9) * 1e9
    return ("aperture: comparators against the array with a moving input\n" + spice.header()
            + spice.netlist("benches/fixtures.spice", "benches/stage_rig.spice", "benches/stage_clocks.spice")
            + stimulus + CONTROL.format(stop=f"{stop:.1f}", saved=SAVED, name=name))


def calibration(record, vdd):
    """The residue's lines per code from the calibration deck's static conversions."""
    table = after_lead_in(conversion_table(record, vdd))
    if len(table["vin"]) != len(CALIBRATION):
        raise MeasurementError("the calibration deck lost a conversion")
    return calibration_lines(table, len(table["vin"]))


def search(simulate, vdd):
    """Every comparator's last bracket, and each ramp deck's plan and record; simulate(wave, plans) returns
    one record for each plan."""
    brackets = searches()
    decks = []
    for wave in range(HALVINGS):
        plans = wave_plans(brackets)
        records = simulate(wave, plans)
        if len(records) != len(plans):
            raise MeasurementError(f"{len(records)} records for {len(plans)} decks")
        for plan, record in zip(plans, records):
            for number, kind, planned, crossed, crossed_first, _ in ramp_results(record, plan, None, vdd):
                brackets[number, kind] = narrow(brackets[number, kind], planned, crossed, crossed_first)
            decks.append((plan, record))
    return brackets, decks


def array_delays(decks, lines, vdd):
    """The array's sampling delay on every ramp through the array's comparator."""
    return [delay for plan, record in decks
            for *_, delay in ramp_results(record, plan, lines, vdd) if delay is not None]


def report():
    vdd = float(spice.environment("SIGNOFF_VDD"))

    def simulate(wave, plans):
        names = [f"aperture_{wave}_{index}" for index in range(len(plans))]
        folder = spice.run_many([(deck(plan, name), name) for plan, name in zip(plans, names)])
        return [read_raw(os.path.join(folder, f"{name}.raw")) for name in names]

    # the calibration deck is needed only for the array's instant, so it runs beside all the waves
    failure = []

    def calibrate():
        try:
            spice.run_many([(deck(calibration_plan(), "aperture_calibration"), "aperture_calibration")])
        except Exception as error:  # raised again below, after the waves
            failure.append(error)

    beside = threading.Thread(target=calibrate)
    beside.start()
    try:
        brackets, decks = search(simulate, vdd)
    finally:
        beside.join()
    if failure:
        raise failure[0]
    record = read_raw(os.path.join(spice.environment("SIGNOFF_DIR"), "aperture_calibration.raw"))
    sampled = array_delays(decks, calibration(record, vdd), vdd)
    comparators, skews, array, spread = skew(brackets, sampled)
    for number in sorted(COMPARATORS):
        print(f"# comparator {number}: rising {1e12 * instant(brackets[number, 'rise']):.1f} ps, "
              f"falling {1e12 * instant(brackets[number, 'fall']):.1f} ps")
        emit(f"comparator_{number}_delay_ps", 1e12 * comparators[number])
        emit(f"skew_{number}_ps", 1e12 * skews[number])
    emit("array_delay_ps", 1e12 * array)
    emit("array_spread_ps", 1e12 * spread)
    emit("skew_ps", 1e12 * worst(skews))


if __name__ == "__main__":
    main_guard(report)
