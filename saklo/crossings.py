"""Table of the sweep, start-up and divider figures at every crossing, with the worst of each."""

import re
import sys
from pathlib import Path

# FIGURES
# name, bench, limit, margin aimed for, sense (+1: larger is better)
FIGURES = [
    ("f_low_ghz", "sweep", 2.1, 2.079, -1),
    ("f_high_ghz", "sweep", 2.8, 2.828, +1),
    ("overlap_min_pct", "sweep", 30, 40, +1),
    ("swing_min_vpp", "sweep", 1.0, 1.3, +1),
    ("runs_oscillating", "sweep", 32, 32, +1),
    ("device_v_max", "sweep", 1.98, 1.98, -1),
    ("t90_code0_ns", "startup", 50, 35, -1),
    ("t90_code15_ns", "startup", 50, 35, -1),
    ("divider_runs", "sweep", 32, 32, +1),
    ("toggle_points", "divider", 5, 5, +1),
    ("f_toggle_max_ghz", "divider", 3.2, 3.52, +1),
]

LINE = re.compile(r"^(sweep|startup|divider) (\S+): (.*)$")


class CrossingError(Exception):
    pass


def read(folder):
    """Figures by corner from the sim logs in folder; a missing or unparsed log is an error."""
    figures = {}
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise CrossingError(f"no crossing logs in {folder}")
    for log in logs:
        found = False
        for line in log.read_text().splitlines():
            match = LINE.match(line.strip())
            if not match:
                continue
            found = True
            bench, corner, values = match.groups()
            for item in values.split(","):
                name, _, value = item.strip().partition("=")
                try:
                    figures.setdefault(corner, {})[name] = float(value)
                except ValueError as error:
                    raise CrossingError(f"{log}: unparsed figure {item!r}") from error
        if not found:
            raise CrossingError(f"{log}: no figure line, so the run failed")
    return figures


def table(figures):
    corners = sorted(figures)
    rows = ["| crossing | " + " | ".join(name for name, *_ in FIGURES) + " |",
            "|---" * (len(FIGURES) + 1) + "|"]
    for corner in corners:
        cells = []
        for name, *_ in FIGURES:
            value = figures[corner].get(name)
            cells.append("missing" if value is None else f"{value:g}")
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")

    misses = []
    rows.append("")
    rows.append("| figure | worst | at | limit | aimed for | limit met | aim met |")
    rows.append("|---|---|---|---|---|---|---|")
    for name, bench, limit, aim, sense in FIGURES:
        present = [(figures[corner][name], corner) for corner in corners if name in figures[corner]]
        if len(present) != len(corners):
            misses.append(f"{name}: missing at {len(corners) - len(present)} crossings")
            continue
        value, corner = min(present) if sense > 0 else max(present)
        met = value >= limit if sense > 0 else value <= limit
        aimed = value >= aim if sense > 0 else value <= aim
        if not met:
            misses.append(f"{name}: {value:g} at {corner} against {limit:g}")
        rows.append(f"| {name} | {value:g} | {corner} | {limit:g} | {aim:g} | {'yes' if met else 'NO'} | {'yes' if aimed else 'no'} |")
    return "\n".join(rows), misses


def main(folder):
    try:
        figures = read(folder)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    text, misses = table(figures)
    print(f"{len(figures)} crossings read from {folder}")
    print(text)
    for miss in misses:
        print(f"MISS {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
