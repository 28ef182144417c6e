"""Per-conversion records of the whole stage: reconstruction error, residue range, dither, power."""

import os
import sys

import numpy as np

from measure import spice
from measure.records import (MeasurementError, crossings, emit, main_guard, read_raw,
                             run_folder, value_at)
from model import dither

# timing from the sampling edge at the stage's CKT pin
DECISION_READ = 24e-9
DITHER_READ = 10e-9
REFERENCE_WINDOW = (5e-9, 24e-9)
PERIOD = 50e-9
TFIRST = 30e-9
LEAD_IN = 1

# the backend's switch starts to open when its clock leaves 90% of the supply
BACKEND_EDGE = 0.9

NOMINAL_SPAN = 0.8
DITHER_STEPS = np.array([25e-3, 12.5e-3, 6.25e-3])
CODE_BITS = [f"v(d{index})" for index in range(6)]
DITHER_BITS = ["v(dith2)", "v(dith1)", "v(dith0)"]
RESIDUE = ("v(vresp)", "v(vresn)")
REFERENCES = ("v(vrefp)", "v(vrefn)")
SAVED = ("v(vinp) v(vinn) v(ckt) v(ckb) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(dith2) v(dith1) v(dith0) "
         "v(vresp) v(vresn) v(vrefp) v(vrefn)")

# delay search for the array's effective sampling instant
DELAY_RANGE = (-0.5e-9, 1.5e-9)
DELAY_STEP = 1e-12


def dac_level(code, span=NOMINAL_SPAN):
    """Input-referred DAC level of thermometer code k, end codes stepped out by 25 mV, for a reference span."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > 6)):
        raise MeasurementError("a code lies outside 0 to 6")
    level = 0.2 * (code - 3.0)
    level = np.where(code == 6, 0.625, np.where(code == 0, -0.625, level))
    return level * np.asarray(span) / NOMINAL_SPAN


def applied_dither(code, signs, span=NOMINAL_SPAN):
    """s = r1 d1 + r2 d2 + r3 d3 in the inner codes, nothing at the end codes."""
    code = np.asarray(code)
    inner = (code > 0) & (code < 6)
    steps = np.asarray(span, dtype=float)[..., None] * DITHER_STEPS / NOMINAL_SPAN
    return np.where(inner, np.sum(np.asarray(signs, dtype=float) * steps, axis=-1), 0.0)


def logic_level(values, vdd, what):
    """Logic values read at one instant, refusing a level between 20% and 80% of the supply."""
    values = np.asarray(values)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise MeasurementError(f"{what} is between logic levels")
    return values > 0.5 * vdd


def backend_instants(time, clock, edges, vdd):
    """For each sampling edge, the first instant after it at which the backend's clock starts to fall."""
    falls = crossings(time, clock, BACKEND_EDGE * vdd, "fall")
    instants = []
    for edge in edges:
        later = falls[(falls > edge) & (falls < edge + PERIOD)]
        if later.size == 0:
            raise MeasurementError("a conversion has no backend sample")
        instants.append(later[0])
    return np.array(instants)


def conversion_table(record, vdd, delay=0.0):
    """One row a conversion: input, code, dither signs, reference span and the residue the backend samples."""
    time = record["time"]
    for name in ("v(vinp)", "v(vinn)", "v(ckt)", "v(ckb)") + tuple(CODE_BITS) + tuple(DITHER_BITS) \
            + RESIDUE + REFERENCES:
        if name not in record:
            raise MeasurementError(f"the record has no vector {name}")
    edges = crossings(time, record["v(ckt)"], 0.5 * vdd, "fall")
    edges = edges[edges + PERIOD / 2 + 2e-9 <= time[-1]]
    if edges.size == 0:
        raise MeasurementError("no complete conversion in the record")
    samples = backend_instants(time, record["v(ckb)"], edges, vdd)
    vin = value_at(time, record["v(vinp)"] - record["v(vinn)"], edges + delay)
    bits = np.array([logic_level(value_at(time, record[name], edges + DECISION_READ), vdd, name)
                     for name in CODE_BITS])
    thermometer = np.all(np.diff(bits.astype(int), axis=0) <= 0, axis=0)
    if not np.all(thermometer):
        raise MeasurementError("a decision is not a thermometer code")
    code = bits.sum(axis=0)
    signs = np.array([np.where(logic_level(value_at(time, record[name], edges + DITHER_READ), vdd, name), 1, -1)
                      for name in DITHER_BITS]).T
    reference = record[REFERENCES[0]] - record[REFERENCES[1]]
    span = np.array([np.mean(value_at(time, reference, np.linspace(edge + REFERENCE_WINDOW[0],
                                                                    edge + REFERENCE_WINDOW[1], 20)))
                     for edge in edges])
    residue = value_at(time, record[RESIDUE[0]] - record[RESIDUE[1]], samples)
    return {"time": edges, "sample": samples, "vin": vin, "code": code, "signs": signs, "span": span,
            "residue": residue}


def select(table, keep):
    return {name: values[keep] for name, values in table.items()}


def after_lead_in(table, lead_in=LEAD_IN):
    """The conversions that count: the lead-in ones start with an empty bootstrap capacitor."""
    if len(table["vin"]) <= lead_in:
        raise MeasurementError("the record holds no conversion after its lead-in")
    return select(table, slice(lead_in, None))


def check_dither(table, expected):
    """Every conversion's dither must equal the planned 0/1 words, and the record must be exactly as long."""
    expected = np.asarray(expected)
    if len(table["signs"]) != len(expected):
        raise MeasurementError(f"{len(table['signs'])} conversions where {len(expected)} were planned")
    applied = (table["signs"] > 0).astype(int)
    wrong = np.nonzero(np.any(applied != expected, axis=1))[0]
    if wrong.size:
        raise MeasurementError(f"conversion {wrong[0]} applied dither {applied[wrong[0]]} "
                               f"where {expected[wrong[0]]} was planned")


def reconstruction_errors(table):
    """Input minus DAC level, applied dither and a quarter of the residue, at the references' own span."""
    return (table["vin"] - dac_level(table["code"], table["span"])
            - applied_dither(table["code"], table["signs"], table["span"]) - table["residue"] / 4.0)


def sampling_delay(record, vdd, search=DELAY_RANGE, step=DELAY_STEP):
    """One delay after CKT's fall at which the input, read for every conversion, best explains the residues."""
    table = after_lead_in(conversion_table(record, vdd))
    differential = record["v(vinp)"] - record["v(vinn)"]

    def cost(delay):
        table["vin"] = value_at(record["time"], differential, table["time"] + delay)
        return np.sum(reconstruction_errors(table) ** 2)

    delays = np.arange(search[0], search[1] + step / 2, step)
    coarse = int(np.argmin([cost(delay) for delay in delays[::20]])) * 20
    fine = delays[max(coarse - 20, 0):coarse + 21]
    best = fine[int(np.argmin([cost(delay) for delay in fine]))]
    if best <= delays[0] + step / 2 or best >= delays[-1] - step / 2:
        raise MeasurementError(f"the best sampling delay lies at the edge of the search ({1e12 * best:.0f} ps)")
    return float(best)


def dither_pairs(table, tolerance=1e-3):
    """Index pairs of conversions at one input and one inner code, which differ only in their dither."""
    count = len(table["vin"])
    for first in range(count):
        for second in range(first + 1, count):
            if abs(table["vin"][first] - table["vin"][second]) > tolerance:
                continue
            if table["code"][first] != table["code"][second] or table["code"][first] in (0, 6):
                continue
            yield first, second


def dither_sign_errors(table, tolerance=1e-3):
    """Pairs whose residues move against the sign of v = x - s."""
    dither_values = applied_dither(table["code"], table["signs"])
    pairs = 0
    errors = 0
    for first, second in dither_pairs(table, tolerance):
        step = dither_values[first] - dither_values[second]
        if step == 0:
            continue
        pairs += 1
        moved = table["residue"][first] - table["residue"][second]
        if np.sign(moved) != -np.sign(step):
            errors += 1
    return pairs, errors


def dither_weight_errors(table, tolerance=1e-3, band=0.25):
    """Pairs that differ in one dither bit, and those whose residue step departs by more than the band
    from -8 d_i, four times the change of s."""
    pairs = 0
    errors = 0
    seen = set()
    for first, second in dither_pairs(table, tolerance):
        differ = np.nonzero(table["signs"][first] != table["signs"][second])[0]
        if differ.size != 1:
            continue
        bit = differ[0]
        seen.add(bit)
        pairs += 1
        expected = -4.0 * (table["signs"][first][bit] - table["signs"][second][bit]) * DITHER_STEPS[bit] \
            * table["span"][first] / NOMINAL_SPAN
        moved = table["residue"][first] - table["residue"][second]
        if abs(moved / expected - 1) > band:
            errors += 1
    if seen != {0, 1, 2}:
        raise MeasurementError("the record does not step each dither bit alone")
    return pairs, errors


def average_power(record, start, stop):
    """Mean power delivered into the stage's supply and reference pins over [start, stop]; a pin that
    returns current to its source counts as negative power."""
    time = record["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("the power window lies outside the record")
    total = np.zeros_like(time)
    for pin, source in (("v(vdd)", "i(vsupply)"), ("v(vrefp)", "i(vrefp_src)"),
                        ("v(vrefn)", "i(vrefn_src)"), ("v(vcm)", "i(vcm_src)")):
        if pin not in record or source not in record:
            raise MeasurementError(f"the record has no {pin} or {source}")
        total += record[pin] * -record[source]
    inside = (time >= start) & (time <= stop)
    window = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(window, time, total)
    return np.trapezoid(power, window) / (stop - start)


def supply_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to a number") from None


def pwl(name, node, points):
    values = " ".join(f"{time * 1e9:.4f}n {value:.6f}" for time, value in points)
    return f"{name} {node} 0 pwl({values})\n"


def held_levels(levels, vdd_high, tfirst=TFIRST, period=PERIOD, change=27e-9, ramp=1e-9):
    """Breakpoints of a source that holds one level through each conversion's sampling edge and moves
    to the next level in the hold phase before it."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = tfirst + (index - 1) * period + change
        points += [(start, levels[index - 1]), (start + ramp, levels[index])]
    return points


def stage_deck(title, stimulus, stop, name, extra_saves=""):
    return (f"{title}\n" + spice.header()
            + spice.netlist("benches/fixtures.spice", "benches/stage_rig.spice", "benches/stage_clocks.spice")
            + stimulus + f"""
.control
set filetype=binary
option klu
save {SAVED} {extra_saves}
tran 1n {stop * 1e9:.1f}n 0 1n
write {name}.raw
.endc
.end
""")


# steps: the lead-in at mid-scale, 10 mV either side of every threshold with all dithers high and
# low, full scale, and each dither bit stepped alone at one input
THRESHOLDS = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)
PROBE = 10e-3
FULL_SCALE = 0.79
ONE_HOT_INPUT = 0.05


STEPS_LEAD_IN = (0.0, (0, 0, 0))
STEPS_PER_DECK = 9


def steps_sequences():
    """The negative and the positive half of the steps, each a list of (differential input, dither word)."""
    sequences = []
    for side in (THRESHOLDS[:3], THRESHOLDS[3:]):
        conversions = []
        for threshold in side:
            for level in (threshold - PROBE, threshold + PROBE):
                conversions += [(level, (1, 1, 1)), (level, (0, 0, 0))]
        edge = -FULL_SCALE if side[0] < 0 else FULL_SCALE
        conversions += [(edge, (1, 1, 1)), (edge, (0, 0, 0))]
        sequences.append(conversions)
    sequences[1] += [(ONE_HOT_INPUT, word) for word in ((0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1))]
    return sequences


def steps_plan(per_deck=STEPS_PER_DECK):
    """Decks of conversions that run side by side, each with the count of its leading conversions left out.

    Each half is cut into decks of at most per_deck counted conversions. Every deck starts with the lead-in,
    and a later deck of a half repeats the conversion before its first, so that every counted conversion
    follows the same one as in a single record of the half."""
    decks = []
    for sequence in steps_sequences():
        count = -(-len(sequence) // per_deck)
        bounds = [round(index * len(sequence) / count) for index in range(count + 1)]
        for start, stop in zip(bounds[:-1], bounds[1:]):
            warm_up = [STEPS_LEAD_IN] + sequence[max(start - 1, 0):start]
            decks.append((warm_up + sequence[start:stop], len(warm_up)))
    return decks


def steps_deck(conversions, name, vdd):
    levels = [level for level, _ in conversions]
    stimulus = (pwl("vinp", "vinp_src", [(time, 0.9 + value / 2) for time, value in held_levels(levels, vdd)])
                + pwl("vinn", "vinn_src", [(time, 0.9 - value / 2) for time, value in held_levels(levels, vdd)]))
    for bit, node in enumerate(("dith2_src", "dith1_src", "dith0_src")):
        # a dither bit is read in its conversion's hold phase, so it moves early in the track phase before it
        bits = [vdd * word[bit] for _, word in conversions]
        stimulus += pwl(f"vdith{bit}", node, held_levels(bits, vdd, change=30e-9, ramp=0.1e-9))
    stimulus += ".param trim3=1 trim2=0 trim1=0 trim0=0\n"
    stop = TFIRST + (len(conversions) - 1) * PERIOD + PERIOD / 2 + 3e-9
    return stage_deck("function_steps: whole stage, every threshold, full scale and each dither bit",
                      stimulus, stop, name)


# sine: 64 conversions of a -1 dBFS sine, 31 cycles in 64 conversions, in eight decks side by side;
# each deck clocks the dither generator ahead to its first conversion and starts with a lead-in
SINE_CONVERSIONS = 64
SINE_DECKS = 8
SINE_AMPLITUDE = 0.713
SINE_CYCLES = 31
PRECLOCK_START = 6e-9
PRECLOCK_PERIOD = 0.3e-9


def sine_deck(index, name, vdd):
    per_deck = SINE_CONVERSIONS // SINE_DECKS
    first = index * per_deck
    frequency = SINE_CYCLES / (SINE_CONVERSIONS * PERIOD)
    # deck time tfirst + c period is global conversion first + c
    phase = 360.0 * ((frequency * (first * PERIOD - TFIRST)) % 1.0)
    stimulus = (f"vinp vinp_src 0 sin(0.9 {SINE_AMPLITUDE / 2} {frequency:.6e} 0 0 {phase:.6f})\n"
                f"vinn vinn_src 0 sin(0.9 {-SINE_AMPLITUDE / 2} {frequency:.6e} 0 0 {phase:.6f})\n"
                ".param trim3=1 trim2=0 trim1=0 trim0=0\n")
    clocks = []
    for count in range(first + 1):
        start = PRECLOCK_START + count * PRECLOCK_PERIOD
        clocks.append((start, start + PRECLOCK_PERIOD / 2))
    for count in range(per_deck):
        start = TFIRST + 25.6e-9 + count * PERIOD
        clocks.append((start, start + 24.4e-9 - 1e-9))
    points = [(0.0, 0.0)]
    for rise, fall in clocks:
        points += [(rise, 0.0), (rise + 20e-12, vdd), (fall, vdd), (fall + 20e-12, 0.0)]
    stimulus += pwl("vadvance", "advance_src", points)
    # the bridges read with one threshold, because Icarus takes a pass through an unknown level
    # as a second rising edge and clocked the generator twice a conversion
    stimulus += f"""vreset reset_src 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0 5n 0 5.1n {{vdd}})
.model dither_rtl d_cosim simulation="ivlng" sim_args=["{spice.ROOT}/build/dither_generator.vvp"]
.model logic_in adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
abridge_in [advance_src reset_src] [advance reset_n] logic_in
adither [advance reset_n] [dither2 dither1 dither0] dither_rtl
abridge_out [dither2 dither1 dither0] [dith2_src dith1_src dith0_src] logic_out
"""
    stop = TFIRST + per_deck * PERIOD + PERIOD / 2 + 3e-9
    return stage_deck("function_sine: whole stage on a near-Nyquist sine, dither from the logic", stimulus, stop,
                      name, "v(vdd) v(vcm) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src)")


def print_table(table, errors, offset=0):
    for index in range(len(errors)):
        print(f"# conversion {offset + index}: vin {table['vin'][index]:+.5f} code {table['code'][index]} "
              f"dither {''.join('+' if sign > 0 else '-' for sign in table['signs'][index])} "
              f"span {table['span'][index]:.5f} residue {table['residue'][index]:+.5f} "
              f"error {1e3 * errors[index]:+.3f} mV")


def merge(tables):
    return {name: np.concatenate([table[name] for table in tables]) for name in tables[0]}


def report_steps():
    vdd = supply_voltage()
    plan = steps_plan()
    names = [f"steps_{index}" for index in range(len(plan))]
    folder = spice.run_many([(steps_deck(conversions, name, vdd), name)
                             for (conversions, _), name in zip(plan, names)])
    tables = []
    for (conversions, warm_up), name in zip(plan, names):
        table = conversion_table(read_raw(os.path.join(folder, f"{name}.raw")), vdd)
        check_dither(table, [word for _, word in conversions])
        tables.append(after_lead_in(table, warm_up))
    table = merge(tables)
    if set(table["code"]) != set(range(7)):
        raise MeasurementError("the steps do not reach all seven codes")
    errors = reconstruction_errors(table)
    pairs, sign_errors = dither_sign_errors(table)
    if pairs == 0:
        raise MeasurementError("no pair of conversions differs only in dither")
    weight_pairs, weight_errors = dither_weight_errors(table)
    print_table(table, errors)
    emit("conversions", len(errors))
    emit("reconstruction_error_mv", 1e3 * np.max(np.abs(errors)))
    emit("residue_peak_v", np.max(np.abs(table["residue"])))
    emit("dither_pairs", pairs)
    emit("dither_sign_errors", sign_errors)
    emit("dither_weight_pairs", weight_pairs)
    emit("dither_weight_errors", weight_errors)


def report_sine():
    vdd = supply_voltage()
    names = [f"sine_{index}" for index in range(SINE_DECKS)]
    folder = spice.run_many([(sine_deck(index, name, vdd), name) for index, name in enumerate(names)])
    analyse_sine(folder, names, vdd)


def analyse_sine(folder, names, vdd):
    per_deck = SINE_CONVERSIONS // SINE_DECKS
    words = dither.sequence(SINE_CONVERSIONS + 1)
    records = []
    powers = []
    for index, name in enumerate(names):
        record = read_raw(os.path.join(folder, f"{name}.raw"))
        table = conversion_table(record, vdd)
        first = index * per_deck
        check_dither(table, words[first:first + per_deck + 1])
        counted = after_lead_in(table)
        powers.append(average_power(record, counted["time"][0], counted["time"][-1]))
        records.append(record)
    delays = [sampling_delay(record, vdd) for record in records]
    delay = float(np.mean(delays))
    tables = [after_lead_in(conversion_table(record, vdd, delay)) for record in records]
    table = merge(tables)
    errors = reconstruction_errors(table)
    print_table(table, errors, offset=LEAD_IN)
    print(f"# sampling delay of each deck, ps: {', '.join(f'{1e12 * each:.1f}' for each in delays)}")
    emit("conversions", len(errors))
    emit("sampling_delay_ps", 1e12 * delay)
    emit("reconstruction_error_mv", 1e3 * np.max(np.abs(errors)))
    emit("residue_peak_v", np.max(np.abs(table["residue"])))
    emit("power_mw", 1e3 * np.mean(powers))


def report(mode):
    if mode == "steps":
        report_steps()
    elif mode == "sine":
        report_sine()
    else:
        raise MeasurementError(f"unknown mode {mode}")


if __name__ == "__main__":
    main_guard(lambda: report(sys.argv[1] if len(sys.argv) > 1 else ""))
