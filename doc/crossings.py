"""Writes doc/crossings.md from the folder of a `signoff sim crossings/crossings.toml` run."""

import csv
import sys
import tomllib
from pathlib import Path

from results import limit

ROOT = Path(__file__).resolve().parent.parent


def statuses(table):
    """Row name to status, from signoff's table of the run."""
    found = {}
    for line in table.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            found[cells[0]] = cells[7]
    return found


def main(folder, run):
    folder = Path(folder) / "spec"
    config = tomllib.loads((ROOT / "crossings/crossings.toml").read_text())
    corners = [corner["name"] for corner in config["corner"]]
    values = {}
    netlists = set()
    with open(folder / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"].partition(", ")[0]] = float(record["value"])
            netlists.add(record["netlist"])
    verdicts = statuses(folder / "table.md")

    lines = ["# Crossing runs", "",
             "Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI,",
             f"by `make crossings` ({run}, {' and '.join(sorted(netlists))} netlists). This file is written by",
             "`doc/crossings.py` from signoff's figures and verdicts of that run, and a missed row is listed as it",
             "came. The typical corner is repeated for reference.", "",
             "| Crossing | Process | Supply, V | Temperature, C | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    lines += ["", "| Row | Limit | " + " | ".join(corners) + " | Status |",
              "|---|---|" + "---|" * len(corners) + "---|"]
    for spec in config["spec"]:
        name = spec["name"]
        cells = [f"{values.get(name, {})[corner]:.4g}" if corner in values.get(name, {}) else "no value"
                 for corner in corners]
        status = verdicts.get(name, "no verdict")
        lines.append(f"| {name} | {limit(spec)} | " + " | ".join(cells) + f" | {status} |")
    (ROOT / "doc/crossings.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit('usage: python3 doc/crossings.py build/crossings "run description"')
    main(sys.argv[1], sys.argv[2])
