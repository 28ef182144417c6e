"""Writes doc/crossings.md from a `signoff run crossings/crossings.toml` folder."""

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(folder, run):
    folder = Path(folder)
    config = tomllib.loads((ROOT / "crossings/crossings.toml").read_text())
    corners = [corner["name"] for corner in config["corner"]]
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"].partition(", ")[0]] = float(record["value"])
    report = json.loads((folder / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = ["# Crossing runs", "",
             "Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI,",
             f"by `make crossings` ({run}). This file is written by `doc/crossings.py` from that run, and a",
             "failed row is listed here as it came. The typical corner is repeated for reference.", "",
             "| Crossing | Process | Supply, V | Temperature, C | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    lines += ["", "| Row | Limit | " + " | ".join(corners) + " | Status |",
              "|---|---|" + "---|" * len(corners) + "---|"]
    for spec in config["spec"]:
        name = spec["name"]
        bound = " to ".join(f"{spec[key]:g}" for key in ("min", "max") if key in spec)
        if "min" in spec and "max" not in spec:
            bound = f"at least {spec['min']:g}"
        elif "max" in spec and "min" not in spec:
            bound = f"at most {spec['max']:g}"
        cells = [f"{values.get(name, {})[corner]:.4g}" if corner in values.get(name, {}) else "no value"
                 for corner in corners]
        item = items.get(name, {})
        status = "met" if item.get("status") == "pass" else "missed: " + item.get("text", "no verdict")
        lines.append(f"| {name} | {bound} {spec.get('unit', '')} | " + " | ".join(cells) + f" | {status} |")
    (ROOT / "doc/crossings.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit('usage: python3 doc/crossings.py build/signoff/crossings "run description"')
    main(sys.argv[1], sys.argv[2])
