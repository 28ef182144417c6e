import os

import numpy as np

from measure.records import (MeasurementError, column, crossings, emit, main_guard, read_wrdata,
                             run_folder, value_at)

# the deck's search: six thresholds in differential volts, each searched over +-SPAN_V
NOMINAL_V = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)
SPAN_V = 0.064
COMPARATORS = range(1, 7)
KICK_BASELINE_S = 0.2e-9
KICK_WINDOW_S = 5e-9


def level(value, supply):
    if value > 0.9 * supply:
        return 1
    if value < 0.1 * supply:
        return 0
    return None


def threshold(record, number):
    """Replay one comparator's bisection and return the middle of its last bracket, in volts."""
    nominal = NOMINAL_V[number - 1]
    low, high = nominal - SPAN_V, nominal + SPAN_V
    supply = column(record, "supply")
    tried = column(record, f"tried{number}")
    held = column(record, f"d{number}")
    up = column(record, f"up{number}")
    down = column(record, f"dn{number}")

    for step, value in enumerate(tried):
        middle = (low + high) / 2
        if abs(value - middle) > 1e-7:
            raise MeasurementError(f"comparator {number}, step {step}: tried {value:.6f} V "
                                   f"where the bracket's middle is {middle:.6f} V")
        decision = level(held[step], supply[step])
        outputs = (level(up[step], supply[step]), level(down[step], supply[step]))
        if decision is None or outputs != (decision, 1 - decision):
            raise MeasurementError(f"comparator {number}, step {step}: D, UP and DN read {held[step]:.3f}, "
                                   f"{up[step]:.3f} and {down[step]:.3f} V, which is no single decision")
        if decision:
            high = value
        else:
            low = value

    # a threshold outside the range, or a decision of the wrong sign, leaves the bracket at one end
    margin = (high - low) / 2
    if low < nominal - SPAN_V + margin or high > nominal + SPAN_V - margin:
        raise MeasurementError(f"comparator {number}: the bracket ended at {low:.5f} to {high:.5f} V, "
                               "against an end of the search range")
    return (low + high) / 2


def last_strobe(record):
    time = column(record, "time")
    half = float(np.mean(column(record, "v(vdd)"))) / 2
    strobes = crossings(time, column(record, "v(ckc)"), half, "rise")
    if len(strobes) == 0:
        raise MeasurementError("the strobe never rises in the decision record")
    return strobes[-1]


def decision_times(record):
    """Delay from the last strobe to the first decided output of each comparator, in seconds."""
    time = column(record, "time")
    half = float(np.mean(column(record, "v(vdd)"))) / 2
    strobe = last_strobe(record)

    delays = []
    for number in COMPARATORS:
        edges = []
        for output in ("up", "dn"):
            rises = crossings(time, column(record, f"v({output}{number})"), half, "rise")
            rises = rises[rises > strobe]
            if len(rises):
                edges.append(rises[0])
        if len(edges) != 1:
            raise MeasurementError(f"comparator {number} raised {len(edges)} of UP and DN after the strobe")
        delays.append(edges[0] - strobe)
    return delays


def kickback(record):
    """Largest departure of any comparator input pin from its level just before the last strobe,
    in volts with its sign, and its delay after the strobe in seconds."""
    time = column(record, "time")
    strobe = last_strobe(record)
    window = (time >= strobe) & (time <= strobe + KICK_WINDOW_S)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the decision record ends at the strobe")

    peak, delay = 0.0, 0.0
    for number in COMPARATORS:
        for pin in ("inp", "inn"):
            values = column(record, f"v({pin}{number})")
            departure = values[window] - value_at(time, values, strobe - KICK_BASELINE_S)
            index = int(np.argmax(np.abs(departure)))
            if abs(departure[index]) > abs(peak):
                peak, delay = float(departure[index]), float(time[window][index] - strobe)
    return peak, delay


def mismatched(record):
    """Whether the deck ran as a mismatch sample, which skips the decision-time run."""
    flags = column(record, "mismatch")
    if np.all(flags == 0):
        return False
    if np.all(flags == 1):
        return True
    raise MeasurementError("the mismatch switch reads neither 0 nor 1 throughout")


def main():
    folder = run_folder()
    record = read_wrdata(os.path.join(folder, "bisection.txt"))
    errors = [threshold(record, number) - NOMINAL_V[number - 1] for number in COMPARATORS]
    for number, error in zip(COMPARATORS, errors):
        emit(f"error_{number}_mv", error * 1e3)
    if mismatched(record):
        return

    decision = read_wrdata(os.path.join(folder, "decision.txt"))
    delays = decision_times(decision)
    kick, kick_delay = kickback(decision)
    emit("decision_ns", max(delays) * 1e9)
    emit("kick_mv", kick * 1e3)
    emit("kick_ns", kick_delay * 1e9)


if __name__ == "__main__":
    main_guard(main)
