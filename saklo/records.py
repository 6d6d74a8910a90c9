import csv
import math
import re
import tomllib
from pathlib import Path

from saklo import measure

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "saklo.limits.toml"
CONFIGURATION = ROOT / "signoff" / "saklo.toml"

TUNE_LOW, TUNE_HIGH = 0.2, 1.6
TYPICAL = "tt"
DRAWN = ("vco_core", "vco_bank", "vco_varactor")
PUSHING_CODES = (0, 15)


class RecordError(Exception):
    """A run record or table that is missing, garbled or incomplete."""


# LIMITS AND CORNERS

def read_limits(paths=(LIMITS, CONFIGURATION)):
    """Corners in their locked order and every [[spec]] row by name."""
    corners, rows = {}, {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{path}: cannot read the limits ({error})") from None
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = row
    if TYPICAL not in corners:
        raise RecordError(f"{paths[0]}: no corner named {TYPICAL}")
    return corners, rows


# INPUT FILES

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a finite number")
    return value


def read_csv(path, columns, what, comments=0):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            for _ in range(comments):
                handle.readline()
            reader = csv.DictReader(handle)
            rows = list(reader)
            fields = reader.fieldnames or []
    except OSError as error:
        raise RecordError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except csv.Error as error:
        raise RecordError(f"{path}: the {what} is not CSV ({error})") from None
    missing = [column for column in columns if column not in fields]
    if missing:
        raise RecordError(f"{path}: the {what} has no column {', '.join(missing)}")
    if not rows:
        raise RecordError(f"{path}: the {what} is empty")
    for line, row in enumerate(rows, start=2 + comments):
        if None in row or any(row[column] is None for column in columns):
            raise RecordError(f"{path}:{line}: wrong number of fields")
    return rows


def read_pushing(path, corners):
    """The pushing bench's frequencies against vdd, with the slope and its resolution in MHz/V.

    The slope is fitted over the last window of cycles of each run, and the resolution is how far
    it moves when fitted over the window before.
    """
    path = Path(path)
    folder = generated_folder(path, "pushing table")
    columns = ("corner", "netlist", "code", "vtune_v", "vdd_v", "f_ghz", "f_previous_ghz", "cycles")
    points, netlists, cycles = {}, set(), set()
    for line, entry in enumerate(read_csv(path, columns, "pushing table", comments=1), start=3):
        where = f"{path}:{line}"
        code, vtune = number(entry["code"], where), round(number(entry["vtune_v"], where), 3)
        if int(code) not in PUSHING_CODES or code != int(code) or vtune not in (TUNE_LOW, TUNE_HIGH):
            raise RecordError(f"{where}: code {entry['code']} at {entry['vtune_v']} V is not in the table")
        key = (entry["corner"].strip(), int(code), vtune)
        vdd = number(entry["vdd_v"], where)
        if any(vdd == point[0] for point in points.get(key, [])):
            raise RecordError(f"{where}: {key[0]} code {key[1]} at {key[2]} V is given twice at vdd {vdd:g} V")
        late, early = number(entry["f_ghz"], where), number(entry["f_previous_ghz"], where)
        if late <= 0 or early <= 0:
            raise RecordError(f"{where}: a frequency is not positive")
        points.setdefault(key, []).append((vdd, late, early))
        netlists.add(entry["netlist"].strip())
        cycles.add(number(entry["cycles"], where))
    if len(netlists) != 1 or len(cycles) != 1:
        raise RecordError(f"{path}: the runs differ in netlist or window")

    groups = {}
    for corner in corners:
        for code in PUSHING_CODES:
            for vtune in (TUNE_LOW, TUNE_HIGH):
                found = sorted(points.get((corner, code, vtune), []))
                if len(found) < 2:
                    raise RecordError(f"{path}: {corner} code {code} at {vtune} V has {len(found)} supplies, "
                                      "two or more needed")
                try:
                    late, resolution = measure.pushing_with_resolution(found)
                except measure.MeasurementError as error:
                    raise RecordError(f"{path}: {corner} code {code} at {vtune} V: {error}") from None
                groups[(corner, code, vtune)] = {"vdds": [point[0] for point in found],
                                                 "f_ghz": [point[1] for point in found],
                                                 "pushing": 1e3 * late, "resolution": 1e3 * resolution}
    unknown = sorted({key[0] for key in points} - set(corners))
    if unknown:
        raise RecordError(f"{path}: corner {', '.join(unknown)} is not one of the limits")
    return {"folder": folder, "netlist": netlists.pop(), "cycles": int(cycles.pop()), "groups": groups}


def generated_folder(path, what):
    """The run folder that the first line of a generated table names."""
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the {what} ({error.strerror})") from None
    match = re.match(r"# Generated by .* from the run folder (\S+?)\.? ", first)
    if not match:
        raise RecordError(f"{path}:1: not the generated line that names the run folder")
    return match.group(1)


def read_phase_noise(path, corners):
    """{(corner, code): phase noise at 1 MHz} of the band centres from make pn-records."""
    path = Path(path)
    folder = generated_folder(path, "phase-noise table")
    table = {}
    for line, entry in enumerate(read_csv(path, ("corner", "code", "pn_1mhz_dbc"), "phase-noise table", comments=1),
                                 start=3):
        where = f"{path}:{line}"
        key = (entry["corner"].strip(), int(number(entry["code"], where)))
        if key in table:
            raise RecordError(f"{where}: {key[0]} code {key[1]} is given twice")
        table[key] = number(entry["pn_1mhz_dbc"], where)
    missing = [(corner, code) for corner in corners for code in range(16) if (corner, code) not in table]
    if missing:
        raise RecordError(f"{path}: no phase noise for {missing[0][0]} code {missing[0][1]}")
    return {"folder": folder, "table": table}


def netlist_label(run, bench, corners):
    """'extracted' when the drawn blocks were simulated from their extraction at every corner."""
    labels = set()
    for corner in corners:
        path = Path(run) / "spec" / bench / corner / "cells.spice"
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise RecordError(f"{path}: cannot read the bench netlist ({error.strerror})") from None
        extracted = set(re.findall(r"^\*\s*(\w+), extracted by the project", text, re.MULTILINE))
        drawn = [cell for cell in DRAWN if cell in extracted]
        if len(drawn) == len(DRAWN):
            labels.add("extracted")
        elif drawn:
            labels.add("extracted " + ", ".join(drawn))
        else:
            labels.add("schematic")
    if len(labels) != 1:
        raise RecordError(f"{run}: the {bench} bench simulated different netlists at its corners "
                          f"({'; '.join(sorted(labels))})")
    return labels.pop()
