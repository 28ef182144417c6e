"""Largest voltage across any MOS or capacitor terminal pair of the stage: a near-Nyquist sine at full scale and
0.1 V past it, and full-scale steps that alternate every conversion."""

import itertools
import os
import re
import shlex

import numpy as np

from measure import spice
from measure.records import MeasurementError, emit, main_guard, read_raw

TERMINALS = (
    (re.compile(r"sky130_fd_pr__[np]fet_"), 4),
    (re.compile(r"sky130_fd_pr__cap_mim_"), 2),
)
GROUND = {"0", "gnd"}

# (case, stimulus, amplitude a side): the sine at full scale and 0.1 V past it differentially, and full-scale
# steps between conversions, as neighbouring pixels that differ deliver them
CASES = (("full_scale", "sine", 0.4), ("over_range", "sine", 0.45), ("full_scale_steps", "steps", 0.4))

COMMON = """{dither}
rdith2 dith_src dith2_src 1
rdith1 dith_src dith1_src 1
rdith0 dith_src dith0_src 1
.param trim3=1 trim2=1 trim1=1 trim0=1
"""

STIMULUS = """
* sine near Nyquist with the dither toggling every conversion
vinp vinp_src 0 sin(0.9 {amplitude} {{31/(64*period)}} 0 0 {phase:.6f})
vinn vinn_src 0 sin(0.9 -{amplitude} {{31/(64*period)}} 0 0 {phase:.6f})
""" + COMMON

# the track phase starts 25.6 ns after each sampling edge; each step starts 1.5 ns into it, with 2 ns edges at
# the source, and the input alternates between -0.8 and +0.8 V differentially from one conversion to the next
TRACK_START = 25.6e-9
STEP_DELAY = 1.5e-9
STEP_EDGE = 2e-9
STEPS = """
* full-scale steps that alternate every conversion, with the dither toggling every conversion
vinp vinp_src 0 pulse({low} {high} {{tfirst+{delay_ns:g}n}} {edge_ns:g}n {edge_ns:g}n {{period-{edge_ns:g}n}} {{2*period}})
vinn vinn_src 0 pulse({high} {low} {{tfirst+{delay_ns:g}n}} {edge_ns:g}n {edge_ns:g}n {{period-{edge_ns:g}n}} {{2*period}})
""" + COMMON
DITHER = "vdith dith_src 0 pulse({vdd} 0 {tfirst+30n} 100p 100p {50n-100p} 100n)"
# the same edges from 10 ns on, for a deck that starts a whole number of dither periods into the record
DITHER_SHIFTED = "vdith dith_src 0 pulse(0 {vdd} 10n 100p 100p {50n-100p} 100n)"

# a relative tolerance of 1e-4 and steps of at most 20 ps resolve the 0.1 ns peaks that follow the clock edges;
# the default 1e-3 with 97 ps steps read the arrays' release nodes about 50 mV low at ff_hot
CONTROL = """
.control
set filetype=binary
option klu method=gear reltol=1e-4
tran 20p {stop:.1f}n 0 20p
write {name}.raw
.endc
.end
"""

# each 430 ns record of the sine is read in windows, one deck each, side by side; a later deck starts WARM_UP
# before its window, on the same clock, dither and step phase, so that its bootstrap capacitors, backend holds
# and residue have been through one boosted sample (its first sampling edge 30 ns in) before the window opens.
# At the resolution of CONTROL a deck takes about 2.6 s of one core per ns with eight decks side by side, so
# windows of 100 ns keep each deck (140 ns) near 6 minutes. The steps repeat every two conversions, so a 260 ns
# record (five conversions) covers them.
RECORD = 430e-9
WINDOWS = (0.0, 140e-9, 240e-9, 340e-9, RECORD)
STEP_RECORD = 260e-9
WINDOWS_OF = {"sine": WINDOWS, "steps": (0.0, 140e-9, 240e-9, STEP_RECORD)}
WARM_UP = 40e-9
DITHER_PERIOD = 100e-9
FREQUENCY = 31 / (64 * 50e-9)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits by name (ports, body lines) and the top-level lines."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def instance(line):
    """Name, nodes and subcircuit of an X line, parameters dropped."""
    words = shlex.split(line, posix=False)
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word)
    if len(head) < 2:
        raise MeasurementError(f"cannot read the instance {words[0]}")
    return words[0].lower(), [node.lower() for node in head[:-1]], head[-1].lower()


def devices(subcircuits, top, root):
    """Every MOS and MIM capacitor under the top-level instance root, with the full names of its terminals."""
    found = []

    def node_name(node, mapping, prefix):
        if node in GROUND:
            return "0"
        return mapping.get(node, prefix + node)

    def walk(name, nodes, cell, prefix):
        for pattern, count in TERMINALS:
            if pattern.match(cell):
                if len(nodes) < count:
                    raise MeasurementError(f"{name} has {len(nodes)} terminals")
                found.append((name, cell, nodes[:count]))
                return
        if cell not in subcircuits:
            return
        ports, body = subcircuits[cell]
        if len(ports) != len(nodes):
            raise MeasurementError(f"{name} connects {len(nodes)} nodes to {cell} with {len(ports)} ports")
        mapping = {port.lower(): node for port, node in zip(ports, nodes)}
        inner = prefix + name + "."
        for line in body:
            if line[0].lower() != "x":
                continue
            child, child_nodes, child_cell = instance(line)
            walk(inner + child, [node_name(node, mapping, inner) for node in child_nodes], child_cell, "")

    for line in top:
        if line[0].lower() == "x":
            name, nodes, cell = instance(line)
            if name == root:
                walk(name, [node_name(node, {}, "") for node in nodes], cell, "")
                break
    else:
        raise MeasurementError(f"no top-level instance {root}")
    if not found:
        raise MeasurementError(f"no MOS or capacitor under {root}")
    return found


def block_of(name, root):
    """The instance directly under root that holds a device, such as xstage.xcomp1."""
    parts = name.split(".")
    if parts[0] != root or len(parts) < 3:
        return name
    return ".".join(parts[:2])


def worst_pair(found, record, blocks=None):
    """Largest terminal-pair voltage over the record, and where it occurs.

    Where blocks is a dictionary, it also receives the worst value and pair of each block under the root."""
    cache = {}

    def voltage(node):
        if node == "0":
            return 0.0
        key = f"v({node})"
        if key not in record:
            raise MeasurementError(f"the record has no {key}")
        return record[key]

    worst = (-1.0, None)
    for name, cell, terminals in found:
        for first, second in itertools.combinations(terminals, 2):
            if first == second:
                continue
            key = tuple(sorted((first, second)))
            if key not in cache:
                cache[key] = float(np.max(np.abs(voltage(first) - voltage(second))))
            if cache[key] > worst[0]:
                worst = (cache[key], f"{name} ({first}, {second})")
            if blocks is not None:
                block = block_of(name, name.split(".")[0])
                if cache[key] > blocks.get(block, (-1.0, None))[0]:
                    blocks[block] = (cache[key], f"{name} ({first}, {second})")
    return worst


def worst_case(results):
    """The case, value and pair with the largest terminal-pair voltage, from (case, value, pair) triples."""
    if not results:
        raise MeasurementError("no stress case was read")
    return max(results, key=lambda result: result[1])


def windows(edges=WINDOWS, warm_up=WARM_UP, period=DITHER_PERIOD):
    """(start of the deck in the record, window start and stop in deck time) for each window."""
    plan = []
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        shift = 0.0 if index == 0 else start - warm_up
        turns = shift / period
        if shift < 0 or abs(turns - round(turns)) > 1e-6:
            raise MeasurementError(f"the window at {start * 1e9:.0f} ns does not start a whole dither period in")
        plan.append((shift, start - shift, stop - shift))
    return plan


def stimulus(kind, amplitude, shift):
    """The input and dither sources of one deck that starts shift into the record."""
    dither = DITHER if shift == 0 else DITHER_SHIFTED
    if kind == "sine":
        phase = (360.0 * FREQUENCY * shift) % 360.0
        return STIMULUS.format(amplitude=amplitude, phase=phase, dither=dither)
    if kind == "steps":
        turns = shift / DITHER_PERIOD
        if abs(turns - round(turns)) > 1e-6:
            raise MeasurementError("a step deck must start a whole number of step periods into the record")
        return STEPS.format(low=round(0.9 - amplitude, 6), high=round(0.9 + amplitude, 6),
                            delay_ns=round((TRACK_START + STEP_DELAY) * 1e9, 6),
                            edge_ns=round(STEP_EDGE * 1e9, 6), dither=dither)
    raise MeasurementError(f"unknown stress stimulus {kind}")


def stress_deck(text, name, amplitude, shift, stop, kind="sine"):
    return (f"stress: {name} run for terminal-pair voltages\n" + spice.header() + text
            + stimulus(kind, amplitude, shift) + CONTROL.format(name=name, stop=stop * 1e9))


def window_of(record, start, stop):
    """The record from start to stop, which must lie inside it."""
    time = record["time"]
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise MeasurementError("a stress record does not cover its window")
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    return {key: values[keep] for key, values in record.items()}


def report():
    # the standard cells as Magic's views of the kit's layouts, with junction areas: in the kit's netlists an
    # inner stack node has no junction capacitance, and the specification simulates schematics with junction areas
    text = spice.with_cell_views(
        spice.netlist("benches/fixtures.spice", "benches/stage_rig.spice", "benches/stage_clocks.spice"))
    plans = {kind: windows(edges) for kind, edges in WINDOWS_OF.items()}
    decks = []
    for case, kind, amplitude in CASES:
        for index, (shift, _, stop) in enumerate(plans[kind]):
            name = f"{case}_{index}"
            decks.append((stress_deck(text, name, amplitude, shift, stop, kind), name))
    folder = spice.run_many(decks)
    subcircuits, top = parse(text)
    found = devices(subcircuits, top, "xstage")
    results = []
    for case, kind, _ in CASES:
        blocks = {}
        worst = (-1.0, None)
        for index, (_, start, stop) in enumerate(plans[kind]):
            record = window_of(read_raw(os.path.join(folder, f"{case}_{index}.raw")), start, stop)
            value, where = worst_pair(found, record, blocks)
            if value > worst[0]:
                worst = (value, f"{where} in window {index}")
        print(f"# {case}: {len(found)} devices, worst pair {worst[1]}")
        for block in sorted(blocks):
            print(f"# {case} {block}: {blocks[block][0]:.4f} V at {blocks[block][1]}")
        emit(f"{case}_max_terminal_v", worst[0])
        results.append((case, worst[0], worst[1]))
    case, value, where = worst_case(results)
    print(f"# worst of all cases: {case}, {where}")
    emit("devices_checked", len(found))
    emit("max_terminal_v", value)


if __name__ == "__main__":
    main_guard(report)
