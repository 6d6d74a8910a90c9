"""Merge the parallel fingers of a Magic extraction into one multi-finger device each.

Magic writes every finger of a MOSFET as its own instance. With C-only extraction the fingers
of one device share all four nets, so one instance with the summed width, junction areas and
perimeters and nf set to the finger count is the same circuit, as the schematic writes it.
ngspice then evaluates one BSIM4 instance where it evaluated up to forty, which cuts a sweep
run on the drawn core by about a factor of five. Wiring capacitors and resistors pass unchanged.
"""

import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_parameters(fields, line):
    parameters = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        try:
            parameters[name.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"unparsed value {field!r} in: {line}") from error
    return parameters


def is_mosfet(fields):
    return len(fields) > 5 and fields[0][0] in "xX" and "fet_" in fields[5]


def merge(lines):
    """The netlist lines with every group of parallel fingers written as one device."""
    out = []
    groups = {}
    order = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in a Magic extraction")
        fields = line.split()
        if not is_mosfet(fields):
            if line.lower().startswith(".ends"):
                out.extend(write_group(groups[key]) for key in order)
                groups.clear()
                order.clear()
            out.append(line)
            continue
        name, drain, gate, source, body, model = fields[:6]
        parameters = parse_parameters(fields[6:], line)
        if "l" not in parameters or "w" not in parameters:
            raise NetlistError(f"a finger without w or l: {line}")
        key = (tuple(sorted((drain, source))), gate, body, model, parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model,
                           "l": parameters["l"], "nf": 0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
        group = groups[key]
        group["nf"] += int(parameters.get("nf", 1))
        for item in SUMMED:
            group[item] += parameters.get(item, 0.0)
    if groups:
        raise NetlistError("a MOSFET outside any .subckt")
    return out


def write_group(group):
    sizes = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED[1:])
    return (f"{group['name']} {' '.join(group['nets'])} {group['model']} w={group['w']:.6g} "
            f"l={group['l']:.6g} nf={group['nf']} {sizes}")


def main(source, target):
    lines = Path(source).read_text().splitlines()
    merged = merge(lines)
    before = sum(1 for line in lines if is_mosfet(line.split()))
    after = sum(1 for line in merged if is_mosfet(line.split()))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    header = f"* {Path(source).name} with parallel fingers merged by saklo/fingers.py: {before} fingers, {after} devices"
    Path(target).write_text(header + "\n" + "\n".join(merged) + "\n")
    print(header)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (NetlistError, IndexError, OSError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
