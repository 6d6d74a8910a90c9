import csv
import re
import sys
from pathlib import Path

import numpy as np

from saklo.measure import MeasurementError
from saklo.runner import prepare, run_ngspice
from saklo.waveform import WaveformError, read_wrdata

DECK = Path(__file__).resolve().parents[1] / "benches" / "recorded" / "startup_margin.sp"
SETTINGS = ("0", "1")
MINIMUM = 2.0


def setting(code):
    """The b3 level that switches the core's section in for a code."""
    return f"{code >> 3 & 1}"


def read_bands(path):
    """Frequency (Hz) and tank loss Rp (ohm) of each code's centre point in a model table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no model table")
    bands = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("point") != "centre":
                continue
            try:
                code = int(row["code"])
                frequency = float(row["f_transient_ghz"]) * 1e9
                loss = float(row["rp_ohm"])
            except (KeyError, TypeError, ValueError):
                raise MeasurementError(f"{path}: unreadable centre row {row}") from None
            if not (0 <= code < 16) or not (frequency > 0 and loss > 0) or code in bands:
                raise MeasurementError(f"{path}: bad centre row for code {code}")
            bands[code] = (frequency, loss)
    if not bands:
        raise MeasurementError(f"{path}: no centre rows")
    return bands


def read_conductance(path):
    """Frequencies (Hz) and the core's negative conductance (S) from one wrdata file of the deck."""
    try:
        wave = read_wrdata(path, scale="frequency")
    except WaveformError as error:
        raise MeasurementError(str(error)) from None
    if list(wave) != ["frequency", "f_hz", "gneg_ms"]:
        raise MeasurementError(f"{path}: header is not 'frequency f_hz gneg_ms'")
    if np.any(np.diff(wave["f_hz"]) <= 0):
        raise MeasurementError(f"{path}: frequency does not increase")
    return wave["f_hz"], wave["gneg_ms"] * 1e-3


def read_tail(log):
    """Tail current (mA) of each setting, from the deck's log."""
    found = re.findall(r"^tail b3 ([01]) ma ([-+\d.eE]+)\s*$", Path(log).read_text(), re.M)
    currents = {b3: float(value) for b3, value in found}
    if sorted(currents) != list(SETTINGS):
        raise MeasurementError(f"{log}: tail current missing for some settings")
    return currents


def margins(bands, conductances):
    """Start-up margin of each code: the core's negative conductance at the band over 1/Rp."""
    result = {}
    for code, (frequency, loss) in sorted(bands.items()):
        frequencies, conductance = conductances[setting(code)]
        if not frequencies[0] <= frequency <= frequencies[-1]:
            raise MeasurementError(f"code {code}: {frequency / 1e9:.3f} GHz is outside the AC sweep")
        result[code] = float(np.interp(frequency, frequencies, conductance)) * loss
    return result


def run(model_folder, out):
    header, cells = model_folder / "header.spice", model_folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise MeasurementError(f"{path}: missing from the model run")
    prepare(out)
    deck = DECK.read_text().replace("$HEADER", str(header.resolve())).replace("$CELLS", str(cells.resolve()))
    (out / "startup_margin.sp").write_text(deck)
    run_ngspice(out, "startup_margin.sp", out / "startup_margin.log", analysis="tail b3 1")
    return read_tail(out / "startup_margin.log"), {name: read_conductance(out / f"conductance_{name}")
                                                   for name in SETTINGS}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m saklo.startmargin MODEL_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    model_folder, out = Path(argv[0]), Path(argv[1])
    try:
        bands = read_bands(model_folder / "model_table.csv")
        currents, conductances = run(model_folder, out)
        result = margins(bands, conductances)
    except Exception as error:
        print(f"start-up margin not measured: {error}", file=sys.stderr)
        return 1

    print("| code | b3 | tail mA | f GHz | Rp ohm | margin |")
    print("|---|---|---|---|---|---|")
    for code, margin in result.items():
        frequency, loss = bands[code]
        print(f"| {code} | {setting(code)} | {currents[setting(code)]:.3f} | {frequency / 1e9:.3f} | {loss:.1f} "
              f"| {margin:.2f} |")
    weakest = min(result, key=result.get)
    print(f"startup_margin_min = {result[weakest]:.3f} (code {weakest})")
    return 0 if result[weakest] >= MINIMUM else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
