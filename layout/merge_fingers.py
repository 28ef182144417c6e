"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn transistor as its own instance. With capacitance-only
extraction the fingers of one device share all four nets, so n equal fingers are one finger's
instance multiplied by m = n, with mult = n so that the kit's models draw its mismatch for n
fingers' area. Written instead as n times the width with nf = n, the kit's short-channel models
give another current (4.7% more in a 30-finger 4.5/0.15 nfet at ss and -20 C than its fingers,
under the HSPICE compatibility mode that signoff sets),
so the fingers are not turned into nf. Drain and source are put in a fixed order first (their
areas and perimeters go with them), and each finger of the group gets the mean area and
perimeter, which keeps their sums. Fingers of unequal width or length stay apart. Every other
line is copied.

    python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


def parse_mos(line):
    """(name, d, g, s, b, model, {ad pd as ps w l}) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or not MOS.match(fields[5]):
        return None
    values = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep or key.lower() not in GEOMETRY:
            raise ValueError(f"unread parameter {field!r} in: {line.strip()}")
        values[key.lower()] = float(value)
    missing = [key for key in GEOMETRY if key not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in: {line.strip()}")
    return (fields[0], *fields[1:5], fields[5], values)


def merge(lines):
    """The netlist's lines with equal parallel fingers merged, and (fingers read, devices written)."""
    out, groups, fingers = [], {}, 0
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        name, d, g, s, b, model, values = parsed
        if s < d:
            d, s = s, d
            values = dict(values, ad=values["as"], pd=values["ps"], **{"as": values["ad"], "ps": values["pd"]})
        key = (model, d, g, s, b, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "n": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["n"] += 1
        for item in ("ad", "pd", "as", "ps"):
            group[item] += values[item]
        fingers += 1
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, d, g, s, b, w, l = item
            group = groups[item]
            n = group["n"]
            mean = {key: group[key] / n for key in ("ad", "pd", "as", "ps")}
            text.append(f"{group['name']} {d} {g} {s} {b} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
                        f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={w:.6g} l={l:.6g} m={n} mult={n}\n")
        else:
            text.append(item)
    return text, fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{argv[1]}: no subcircuit")
    text, fingers, devices = merge(lines)
    if fingers == 0:
        sys.exit(f"{argv[1]}: no transistor")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by layout/merge_fingers.py from {argv[1]}, "
                     f"{fingers} fingers as {devices} devices\n")
        handle.writelines(text)
    print(f"{argv[2]}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
