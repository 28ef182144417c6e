"""Decks that a command bench writes and runs itself, on the header and netlist that signoff hands it."""

import fcntl
import functools
import os
import re
import subprocess
import tempfile
import time

from measure.records import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def header(temp=None, vdd=None):
    """The corner's header, with temperature and supply replaced where asked."""
    with open(environment("SIGNOFF_HEADER")) as handle:
        lines = handle.read().splitlines()
    found = {"temp": False, "vdd": False}
    result = []
    for line in lines:
        if re.match(r"\s*\.temp\s", line, re.I):
            found["temp"] = True
            if temp is not None:
                line = f".temp {temp}"
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            found["vdd"] = True
            if vdd is not None:
                line = f".param vdd={vdd}"
        result.append(line)
    if not all(found.values()):
        raise MeasurementError("the header sets no temperature or no supply")
    return "\n".join(result) + "\n"


def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def standard_cells(needed, defined):
    """Definitions of the kit's standard cells that the decks use and the netlist lacks."""
    wanted = {name for name in needed if name.startswith("sky130_fd_sc_hd__")} - defined
    if not wanted:
        return ""
    path = os.path.join(environment("PDK_ROOT"), STANDARD_CELLS)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    blocks = []
    current = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if match:
                current = [line] if match.group(1).lower() in wanted else None
                continue
            if current is not None:
                current.append(line)
                if re.match(r"\s*\.ends", line, re.I):
                    blocks.append("".join(current))
                    current = None
    missing = wanted - subcircuits("".join(blocks))
    if missing:
        raise MeasurementError(f"the kit has no {', '.join(sorted(missing))}")
    return "".join(blocks)


@functools.lru_cache(maxsize=None)
def netlist(*bench_files):
    """Cells from signoff, the stage above them, the bench files, and any standard cell they need.

    It is read once a process, because the command benches write a deck for every run from it."""
    with open(environment("SIGNOFF_NETLIST")) as handle:
        cells = handle.read()
    parts = [cells]
    for name in ("stage/residue_stage.spice",) + bench_files:
        with open(os.path.join(ROOT, name)) as handle:
            parts.append(handle.read())
    text = "\n".join(parts)
    used = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)}
    return text + "\n" + standard_cells(used, subcircuits(text))


CELL_VIEWS = os.path.join(ROOT, "build", "extracted")
CELL_BLOCK = re.compile(r"^[ \t]*\.subckt[ \t]+(sky130_fd_sc_hd__\w+)\b.*?^[ \t]*\.ends\b[^\n]*\n?", re.I | re.M | re.S)


def ports(text, name):
    """The ports of subcircuit name in text, continuation lines joined."""
    match = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}\b((?:[^\n]*)(?:\n\+[^\n]*)*)", text, re.I | re.M)
    if not match:
        raise MeasurementError(f"no subcircuit {name}")
    return [word.lower() for word in match.group(1).replace("\n+", " ").split() if "=" not in word]


def with_cell_views(text, folder=CELL_VIEWS):
    """The netlist with each standard cell's definition replaced by Magic's extraction of the kit's layout of it
    (junction areas and wiring), from folder (Makefile: layout/standard_cells.toml).

    The kit's netlists of its cells carry no junction areas, so an inner stack node there has almost no
    capacitance; every standard cell that the netlist names must have a view with the kit's ports."""
    kit = {match.group(1).lower(): match.group(0) for match in CELL_BLOCK.finditer(text)}
    stripped = CELL_BLOCK.sub("", text)
    used = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", stripped)}
    views = []
    for name in sorted(used):
        path = os.path.join(folder, f"{name}.spice")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no extracted view of {name}")
        with open(path) as handle:
            view = handle.read()
        if name in kit and ports(view, name) != ports(kit[name], name):
            raise MeasurementError(f"the extracted view of {name} has other ports than the kit's netlist")
        views.append(view)
    return stripped + "\n" + "\n".join(views)


def run(deck, name, folder=None):
    """Write and run one deck in the run folder, returning the folder; any ngspice error fails."""
    return run_many([(deck, name)], folder)


SLOTS = os.path.join(tempfile.gettempdir(), "astute-residue-stage-slots")


def try_slot(slots=None):
    """An exclusive lock on a free one of as many slot files as this process may use cores, or None.

    The command benches' decks run side by side while signoff runs other benches on every core, and a
    whole-stage deck holds up to 1.3 GB, so all command benches of one machine share one set of slots."""
    slots = slots or len(os.sched_getaffinity(0)) or 1
    os.makedirs(SLOTS, exist_ok=True)
    for index in range(slots):
        handle = open(os.path.join(SLOTS, f"slot{index}"), "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except OSError:
            handle.close()
    return None


def slot(slots=None):
    """A slot, waiting until one is free."""
    while True:
        handle = try_slot(slots)
        if handle is not None:
            return handle
        time.sleep(0.5)


def run_many(decks, folder=None):
    """Write and run several decks side by side in the run folder, each in a slot; any ngspice error fails."""
    folder = folder or environment("SIGNOFF_DIR")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    waiting = list(decks)
    running = []
    finished = []
    while waiting or running:
        while waiting:
            lock = slot() if not running else try_slot()
            if lock is None:
                break
            deck, name = waiting.pop(0)
            path = os.path.join(folder, f"{name}.sp")
            with open(path, "w") as handle:
                handle.write(deck)
            log = open(os.path.join(folder, f"{name}.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running.append((name, process, log, lock))
        for entry in list(running):
            if entry[1].poll() is not None:
                running.remove(entry)
                entry[2].close()
                entry[3].close()
                finished.append(entry)
        if running:
            time.sleep(0.2)
    failures = []
    for name, process, log, _ in finished:
        with open(os.path.join(folder, f"{name}.log")) as handle:
            problems = [line for line in handle
                        if re.search(r"\berror\b|simulation interrupted|timestep too small", line, re.I)]
        if process.returncode != 0 or problems:
            detail = problems[0].strip() if problems else f"exit {process.returncode}"
            failures.append(f"ngspice failed on {name}: {detail}")
    if failures:
        raise MeasurementError("; ".join(failures))
    return folder
