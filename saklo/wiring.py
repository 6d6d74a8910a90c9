"""Extracted wiring capacitance per port net, from the netlists that signoff extract writes."""

import re
import sys
from collections import defaultdict
from pathlib import Path

VALUE = re.compile(r"^([0-9.eE+-]+)([fpnu]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def ports(lines):
    for line in lines:
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise ValueError("no .subckt line")


def wiring(path):
    """Total wiring capacitance in fF on each port net, and between each pair of ports."""
    lines = Path(path).read_text().splitlines()
    names = ports(lines)
    total = defaultdict(float)
    pairs = defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        first, second, value = fields[1], fields[2], parse_value(fields[3]) * 1e15
        total[first] += value
        total[second] += value
        pairs[tuple(sorted((first, second)))] += value
    return names, total, pairs


def main(paths):
    for path in paths:
        names, total, pairs = wiring(path)
        print(f"{Path(path).stem}")
        print("| net | to every other net (fF) |")
        print("|---|---|")
        for name in names:
            print(f"| {name} | {total.get(name, 0.0):.1f} |")
        print()
        print("| pair | fF |")
        print("|---|---|")
        for (first, second), value in sorted(pairs.items(), key=lambda item: -item[1]):
            if first in names and second in names and value >= 1.0:
                print(f"| {first} to {second} | {value:.1f} |")
        print()


if __name__ == "__main__":
    main(sys.argv[1:])
