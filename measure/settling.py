"""Residue settling, timed from the last comparator's decision, at the trim code that the stage holds."""

import os

import numpy as np

from measure import gain_trim, spice
from measure.conversions import supply_voltage
from measure.records import (MeasurementError, crossings, emit, main_guard, read_raw,
                             run_folder, value_at)

WINDOW = 22e-9
# read at the amplifier's outputs, where the backend samples, with the backend load attached
RESIDUE = ("v(vresp)", "v(vresn)")

CONTROL = """
.control
option klu
set filetype=binary
save v(ckt) v(vresp) v(vresn)
+ v(xstage.up1) v(xstage.up2) v(xstage.up3) v(xstage.up4) v(xstage.up5) v(xstage.up6)
+ v(xstage.dn1) v(xstage.dn2) v(xstage.dn3) v(xstage.dn4) v(xstage.dn5) v(xstage.dn6)
tran 10p 400n 0 47p
write settling.raw
.endc
.end
"""


def settling_deck(code):
    return ("settling: worst residue step at the sub-ADC's decision, hold extended to find the final value\n"
            + spice.header()
            + spice.netlist("benches/fixtures.spice", "benches/stage_rig.spice", "benches/settling.spice")
            + gain_trim.trim_parameters(code) + CONTROL)


def last_decision(record, start, vdd):
    """Latest time after start at which a comparator's up or down output first rises through half the supply."""
    time = record["time"]
    latest = None
    for index in range(1, 7):
        first = []
        for side in ("up", "dn"):
            name = f"v(xstage.{side}{index})"
            if name not in record:
                raise MeasurementError(f"the record has no vector {name}")
            rising = crossings(time, record[name], 0.5 * vdd, "rise")
            rising = rising[rising > start]
            if rising.size:
                first.append(rising[0])
        if not first:
            raise MeasurementError(f"comparator {index} never decided")
        decided = min(first)
        latest = decided if latest is None else max(latest, decided)
    return latest


def settling_error(time, residue, decision, window=WINDOW, final_span=20e-9):
    """Distance of the residue from its final value a window after the decision, and the final value's own drift."""
    if decision + window > time[-1] - final_span:
        raise MeasurementError("the hold phase ends before the final value")
    final = np.mean(value_at(time, residue, np.linspace(time[-1] - final_span, time[-1], 21)))
    drift = abs(value_at(time, residue, time[-1]) - value_at(time, residue, time[-1] - final_span))
    return abs(value_at(time, residue, decision + window) - final), final, drift


def report():
    record = read_raw(os.path.join(run_folder(), "settling.raw"))
    vdd = supply_voltage()
    time = record["time"]
    for name in ("v(ckt)",) + RESIDUE:
        if name not in record:
            raise MeasurementError(f"the record has no vector {name}")
    edges = crossings(time, record["v(ckt)"], 0.5 * vdd, "fall")
    if edges.size != 2:
        raise MeasurementError(f"expected two sampling edges, found {edges.size}")
    residue = record[RESIDUE[0]] - record[RESIDUE[1]]
    previous = value_at(time, residue, edges[1])
    decision = last_decision(record, edges[1], vdd)
    error, final, drift = settling_error(time, residue, decision)
    emit("decision_ns", 1e9 * (decision - edges[1]))
    emit("step_v", final - previous)
    emit("final_drift_mv", 1e3 * drift)
    emit("settle_error_mv", 1e3 * error)


def run():
    """The settling record at the code that the 27 C, 1.8 V trim picks on the corner's process."""
    code, measured = gain_trim.held_code()
    gain_trim.print_tried(measured)
    spice.run(settling_deck(code), "settling")
    emit("trim_code", code)
    report()


if __name__ == "__main__":
    main_guard(run)
