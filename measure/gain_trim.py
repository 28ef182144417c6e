"""Production trim of the residue gain: code chosen at 27 C and 1.8 V, gain at the corner with that code held."""

import os

import numpy as np

from measure import spice
from measure.conversions import SAVED, after_lead_in, conversion_table
from measure.records import MeasurementError, emit, main_guard, read_raw

TARGET = 4.0
CODES = 16
TRIM_TEMP = 27
TRIM_VDD = 1.8
INPUTS = (-0.08, 0.08)

# the trim runs at the middle of the inputs' common-mode range, 0.9 V +- 50 mV
COMMON_MODE = 0.9
COMMON_MODE_ENDS = (0.85, 0.95)

STIMULUS = """
* a lead-in and two conversions in the middle code with one dither pattern held
vinp vinp_src 0 pwl(0 {low_p} {{tfirst+period+27n}} {low_p} {{tfirst+period+28n}} {high_p})
vinn vinn_src 0 pwl(0 {low_n} {{tfirst+period+27n}} {low_n} {{tfirst+period+28n}} {high_n})
vdith2 dith2_src 0 {{vdd}}
vdith1 dith1_src 0 0
vdith0 dith0_src 0 0
"""

CONTROL = """
.control
set filetype=binary
option klu
save {saved}
tran 1n 160n 0 1n
write {name}.raw
.endc
.end
"""


def choose_code(gains_of, target=TARGET, codes=CODES):
    """Code whose gain lies nearest the target, the gain rising with code.

    gains_of takes a list of codes and returns their gains. The end codes come first, then the
    pair of codes that a straight line between them predicts, moved until it brackets the target."""
    measured = {}

    def measure(wanted):
        wanted = [code for code in wanted if code not in measured]
        if wanted:
            measured.update(zip(wanted, gains_of(wanted)))

    low, high = 0, codes - 1
    measure([low, high])
    if measured[low] >= measured[high]:
        raise MeasurementError("the gain does not rise with the trim code")
    if target <= measured[low]:
        return low, measured
    if target >= measured[high]:
        return high, measured
    guess = low + (target - measured[low]) / (measured[high] - measured[low]) * (high - low)
    below = min(max(int(guess), low), high - 1)
    for _ in range(codes):
        measure([below, below + 1])
        if measured[below] > target:
            below -= 1
        elif measured[below + 1] < target:
            below += 1
        else:
            return min((below, below + 1), key=lambda each: abs(measured[each] - target)), measured
    raise MeasurementError("the target gain was not bracketed")


def secant_gain(table):
    """Residue gain between the two conversions, which must share a code and a dither."""
    if len(table["vin"]) != 2:
        raise MeasurementError(f"expected two conversions, found {len(table['vin'])}")
    if table["code"][0] != table["code"][1] or np.any(table["signs"][0] != table["signs"][1]):
        raise MeasurementError("the two conversions differ in code or dither")
    span = table["vin"][1] - table["vin"][0]
    if abs(span) < 1e-3:
        raise MeasurementError("the two inputs are too close for a gain")
    return (table["residue"][1] - table["residue"][0]) / span


def trim_parameters(code):
    """The rig's trim bits for a code, TRIM3 the most significant."""
    if not 0 <= code < CODES:
        raise MeasurementError(f"trim code {code} lies outside 0 to {CODES - 1}")
    return ".param " + " ".join(f"trim{index}={(code >> index) & 1}" for index in (3, 2, 1, 0)) + "\n"


def held_code(temp=TRIM_TEMP, vdd=TRIM_VDD):
    """The code that the production trim picks at 27 C and 1.8 V on the corner's process, and the gains it tried."""
    return choose_code(lambda codes: stage_gains(codes, temp, vdd, "trim"))


def gain_deck(code, temp, vdd, name, common_mode=COMMON_MODE):
    levels = {"low_p": common_mode + INPUTS[0] / 2, "low_n": common_mode - INPUTS[0] / 2,
              "high_p": common_mode + INPUTS[1] / 2, "high_n": common_mode - INPUTS[1] / 2}
    levels = {name: round(level, 6) for name, level in levels.items()}
    return ("gain_trim: residue gain at one trim code\n" + spice.header(temp, vdd)
            + spice.netlist("benches/fixtures.spice", "benches/stage_rig.spice", "benches/stage_clocks.spice")
            + STIMULUS.format(**levels) + trim_parameters(code) + CONTROL.format(name=name, saved=SAVED))


def record_gain(folder, name, vdd):
    """The residue gain of one gain deck's record."""
    table = conversion_table(read_raw(os.path.join(folder, f"{name}.raw")), vdd)
    return secant_gain(after_lead_in(table))


def stage_gains(codes, temp, vdd, prefix):
    """Residue gains at several trim codes, two simulations at a time."""
    gains = []
    for start in range(0, len(codes), 2):
        batch = codes[start:start + 2]
        names = [f"{prefix}_{code:02d}" for code in batch]
        folder = spice.run_many([(gain_deck(code, temp, vdd, name), name) for code, name in zip(batch, names)])
        gains += [record_gain(folder, name, vdd) for name in names]
    return gains


def corner_gains(code, temp, vdd, levels):
    """Residue gains of one code at several input common modes, side by side."""
    names = [f"corner_{round(1000 * level)}" for level in levels]
    folder = spice.run_many([(gain_deck(code, temp, vdd, name, level), name) for level, name in zip(levels, names)])
    return [record_gain(folder, name, vdd) for name in names]


def print_tried(measured):
    for tried in sorted(measured):
        print(f"# code {tried}: gain {measured[tried]:.5f} at 27 C and 1.8 V")


def report():
    corner_vdd = float(spice.environment("SIGNOFF_VDD"))
    corner_temp = float(spice.environment("SIGNOFF_TEMP"))
    code, measured = held_code()
    trimmed = measured[code]
    if corner_temp == TRIM_TEMP and corner_vdd == TRIM_VDD:
        low, high = corner_gains(code, corner_temp, corner_vdd, COMMON_MODE_ENDS)
        gain = trimmed
    else:
        gain, low, high = corner_gains(code, corner_temp, corner_vdd, (COMMON_MODE,) + COMMON_MODE_ENDS)
    print_tried(measured)
    emit("trim_code", code)
    emit("gain_27c", trimmed)
    emit("residue_gain", gain)
    emit("gain_drift_pct", 100 * abs(gain / trimmed - 1))
    emit("gain_low_common_mode", low)
    emit("gain_high_common_mode", high)


if __name__ == "__main__":
    main_guard(report)
