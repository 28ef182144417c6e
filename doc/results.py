"""Writes the README's table of results from a signoff run's report.json and values.csv."""

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")


def rows():
    specs = []
    for name in ("signoff/stage.limits.toml", "signoff/stage.toml"):
        specs += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return specs


def statuses(report_path):
    """Each row's status as signoff judged it in the run, and the pending reason it printed."""
    report = json.loads(Path(report_path).read_text())
    items = report.get("checks", {}).get("spec", {}).get("items")
    if not items:
        raise SystemExit(f"{report_path}: the report has no spec items")
    return {item["name"]: (item["status"], item.get("pending")) for item in items}


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        text = f"at most {spec['max']:g}"
    return f"{text} {unit}".strip()


def table(folder):
    folder = Path(folder)
    values_path = folder / "spec" / "values.csv"
    judged = statuses(folder / "report.json")
    values = {}
    notes = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner, _, statistic = record["where"].partition(", ")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            if statistic:
                notes[record["row"]] = statistic
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Status |", "|---|---|---|---|---|---|"]
    for spec in rows():
        if spec.get("stretch"):
            continue
        name = spec["name"]
        measured = values.get(name, {})
        cells = []
        for corner in CORNERS:
            found = [value for where, items in measured.items() if where.startswith(corner) for value in items]
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
        if name not in judged:
            raise SystemExit(f"signoff's report has no row {name}")
        verdict, reason = judged[name]
        if verdict == "pass":
            status = "met"
        elif not measured and reason and reason.startswith("not built"):
            status = "not built, pending"
        elif not measured:
            status = "no value, pending" if reason else "no value"
        else:
            status = "missed, pending" if reason else "missed"
        if name in notes:
            status += f" ({notes[name]})"
        lines.append(f"| {name} | {limit(spec)} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/results.py build/signoff/stage")
    print(table(sys.argv[1]))
