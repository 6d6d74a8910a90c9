import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)
CIRCUIT = re.compile(r"^Circuit: ", re.MULTILINE)


class WorkError(Exception):
    """A run folder whose simulation work cannot be counted."""


def is_ngspice_log(path):
    """True for the log of an ngspice run: ngspice names the circuit before it simulates."""
    with open(path, errors="replace") as handle:
        head = handle.read(4096)
    return bool(CIRCUIT.search(head))


def accepted_points(text):
    """Accepted time points of one ngspice log.

    The decks print rusage once after each transient and before any reset, so every value
    stands for its own transient and the values add.
    """
    return sum(int(value) for value in ACCEPTED.findall(text))


def group_of(log, top):
    """(where, bench, corner) of a log under a signoff output folder.

    signoff writes a bench's runs to spec/BENCH/CORNER (CORNER_sample_N for a mismatch sample)
    and a fault's to faults/NAME/run/spec/BENCH/CORNER.
    """
    parts = log.relative_to(top).parts
    if "spec" not in parts[:-1]:
        raise WorkError(f"{log}: not under a spec folder")
    index = parts.index("spec")
    if len(parts) < index + 4:
        raise WorkError(f"{log}: no bench and corner folder above it")
    where = "spec" if index == 0 else " ".join(parts[:index])
    if where.startswith("faults ") and where.endswith(" run"):
        where = "fault " + where[len("faults "):-len(" run")]
    corner = re.sub(r"_sample_\d+$", " samples", parts[index + 2])
    return top.name, where, parts[index + 1], corner


def count(folders):
    """{(folder, where, bench, corner): [runs, accepted points]} over every ngspice log."""
    totals = defaultdict(lambda: [0, 0])
    for folder in folders:
        top = Path(folder)
        if not top.is_dir():
            raise WorkError(f"{top}: no such run folder")
        logs = [path for path in sorted(top.rglob("*.log")) if path.is_file() and is_ngspice_log(path)]
        if not logs:
            raise WorkError(f"{top}: holds no ngspice log")
        for log in logs:
            entry = totals[group_of(log, top)]
            entry[0] += 1
            entry[1] += accepted_points(log.read_text(errors="replace"))
    return dict(totals)


def table(totals):
    lines = [f"{'folder':18s} {'where':28s} {'bench':12s} {'corner':10s} {'runs':>6s} {'points':>10s}"]
    sums = defaultdict(lambda: [0, 0])
    for (folder, where, bench, corner), (runs, points) in sorted(totals.items()):
        lines.append(f"{folder:18s} {where:28s} {bench:12s} {corner:10s} {runs:6d} {points:10d}")
        kind = "faults" if where.startswith("fault") else where
        for key in ((folder, kind), ("all", "all")):
            sums[key][0] += runs
            sums[key][1] += points
    lines.append("")
    for (folder, kind), (runs, points) in sorted(sums.items()):
        lines.append(f"total {folder} {kind}: {runs} ngspice runs, {points} accepted time points")
    return "\n".join(lines)


def lone_run(folder):
    """Wall time of one run deck simulated again alone, to compare machines."""
    folder = Path(folder)
    if not (folder / "run.sp").is_file():
        raise WorkError(f"{folder}: no run.sp to simulate again")
    start = time.perf_counter()
    status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.DEVNULL,
                            stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL).returncode
    seconds = time.perf_counter() - start
    if status != 0:
        raise WorkError(f"{folder}: ngspice failed on the lone run")
    return seconds


def main(arguments):
    if arguments[:1] == ["--lone"] and len(arguments) == 2:
        print(f"lone run of {arguments[1]}: {lone_run(arguments[1]):.1f} s of wall time")
    elif arguments and not arguments[0].startswith("-"):
        print(table(count(arguments)))
    else:
        sys.exit("usage: python3 -m saklo.work RUN_FOLDER [RUN_FOLDER ...], or --lone RUN_DECK_FOLDER")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (WorkError, OSError) as error:
        sys.exit(f"work not counted: {error}")
