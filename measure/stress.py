"""Largest voltage across any MOS or capacitor terminal pair of the stage, at full scale and 0.1 V past it."""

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

# full scale, and 0.1 V past it differentially
CASES = (("full_scale", 0.4), ("over_range", 0.45))

STIMULUS = """
* sine near Nyquist with the dither toggling every conversion
vinp vinp_src 0 sin(0.9 {amplitude} {{31/(64*period)}} 0 0 0)
vinn vinn_src 0 sin(0.9 -{amplitude} {{31/(64*period)}} 0 0 0)
vdith dith_src 0 pulse({{vdd}} 0 {{tfirst+30n}} 100p 100p {{50n-100p}} 100n)
rdith2 dith_src dith2_src 1
rdith1 dith_src dith1_src 1
rdith0 dith_src dith0_src 1
.param trim3=1 trim2=1 trim1=1 trim0=1
"""

CONTROL = """
.control
set filetype=binary
option klu method=gear
tran 20p 430n 0 97p
write {name}.raw
.endc
.end
"""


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


def report():
    text = spice.netlist("benches/fixtures.spice", "benches/stage_rig.spice", "benches/stage_clocks.spice")
    decks = []
    for name, amplitude in CASES:
        deck = (f"stress: {name} run for terminal-pair voltages\n" + spice.header() + text
                + STIMULUS.format(amplitude=amplitude) + CONTROL.format(name=name))
        decks.append((deck, name))
    folder = spice.run_many(decks)
    subcircuits, top = parse(text)
    found = devices(subcircuits, top, "xstage")
    results = []
    for name, _ in CASES:
        blocks = {}
        value, where = worst_pair(found, read_raw(os.path.join(folder, f"{name}.raw")), blocks)
        print(f"# {name}: {len(found)} devices, worst pair {where}")
        for block in sorted(blocks):
            print(f"# {name} {block}: {blocks[block][0]:.4f} V at {blocks[block][1]}")
        emit(f"{name}_max_terminal_v", value)
        results.append((name, value, where))
    case, value, where = worst_case(results)
    print(f"# worst of both: {case}, {where}")
    emit("devices_checked", len(found))
    emit("max_terminal_v", value)


if __name__ == "__main__":
    main_guard(report)
