import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from saklo import measure, records, sweep
from saklo.runner import bench_env
from saklo.waveform import read_wrdata

CODES = (0, 15)
TUNING = sweep.TUNING
SUPPLY_RANGE = (1.62, 1.98)  # the specification's
SPAN = 0.03
STOP_NS = 32.0
SAVE_FROM_NS = 8.0
CYCLES = 20  # in each of the two windows

# A 30 mV step moves the frequency by well under 1 MHz, so the varactor gates are settled 100 times
# tighter than in the sweep. A gate left 2 mV off moves a run at code 0 by about 0.4 MHz.
BIAS_TOLERANCE = 20e-6
MAX_PASSES = 6

TABLE = "pushing_table.csv"
COMMAND = "python3 -m saklo.pushing"


def supplies(vdd, span=SPAN, bounds=SUPPLY_RANGE):
    """The corner's own vdd and vdd a span away, centred on it where the range allows."""
    low = min(max(vdd - span / 2, bounds[0]), bounds[1] - span)
    return sorted({round(low, 4), round(vdd, 4), round(low + span, 4)})


def group_name(code, vtune):
    return f"code{code}_vt{vtune:.1f}".replace(".", "p")


# BENCH

def measure_run(run):
    """Frequency over the last CYCLES cycles and over the CYCLES before, or (nan, nan)."""
    if not run.oscillating:
        return float("nan"), float("nan")
    wave = read_wrdata(run.folder / "wave.txt", ["v(lp)", "v(ln)"])
    try:
        return measure.window_frequencies(wave["time"], wave["v(lp)"] - wave["v(ln)"], CYCLES)
    except measure.MeasurementError as error:
        run.oscillating, run.note = False, str(error)
        return float("nan"), float("nan")


def figures(groups):
    """Pushing per code and tuning end from {(code, vtune): [(vdd, late, early)]}, in MHz/V.

    The resolution is how far the slope moves between the two windows, and the worst of it is
    printed with the window shift of the worst single run.
    """
    results, resolutions, shifts = {}, [], []
    for (code, vtune), points in groups.items():
        late, resolution = measure.pushing_with_resolution(points)
        results[f"pushing_{group_name(code, vtune)}_mhz_v"] = late / 1e6
        resolutions.append(resolution / 1e6)
        shifts += [abs(point[1] - point[2]) / 1e3 for point in points]
    if resolutions:
        results["pushing_resolution_max_mhz_v"] = max(resolutions)
        results["window_shift_max_khz"] = max(shifts)
    return results


def write_table(path, runs, windows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "vtune_v", "vdd_v", "oscillating", "f_ghz", "f_previous_ghz", "cycles",
                         "bias_error_uv_by_pass", "passes", "points", "cpu_s", "note"])
        for run, (late, early) in zip(runs, windows):
            writer.writerow([run.code, run.vtune, f"{run.vdd:.4f}", int(run.oscillating), f"{late / 1e9:.9f}",
                             f"{early / 1e9:.9f}", CYCLES,
                             "/".join(f"{value * 1e6:.1f}" for value in run.bias_history), run.passes,
                             run.points, f"{run.seconds:.2f}", run.note])


def bench():
    env = bench_env()
    folder = env["folder"]
    jobs = int(os.environ.get("SAKLO_JOBS", os.cpu_count() or 1))
    devices = sweep.device_list(env["netlist"], env["root"])
    runs = [sweep.Run(code, vtune, folder / f"run_c{code:02d}_v{vtune:.1f}_s{vdd:.3f}", vdd=vdd,
                      stop_ns=STOP_NS, save_from_ns=SAVE_FROM_NS, first_pass_ns=None)
            for code in CODES for vtune in TUNING for vdd in supplies(env["vdd"])]

    def one(run):
        sweep.execute(run, env, devices, "pushing", BIAS_TOLERANCE, MAX_PASSES)
        return measure_run(run)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        windows = list(pool.map(one, runs))
    write_table(folder / TABLE, runs, windows)

    groups = {}
    for run, (late, early) in zip(runs, windows):
        if run.oscillating:
            groups.setdefault((run.code, run.vtune), []).append((run.vdd, late, early))
        else:
            print(f"# code {run.code} at {run.vtune} V and vdd {run.vdd} V left out: {run.note}", file=sys.stderr)
    groups = {key: points for key, points in groups.items() if len(points) > 1}
    print(f"runs_oscillating = {sum(run.oscillating for run in runs)}")
    print(f"bias_error_max_uv = {max(run.bias_error for run in runs) * 1e6:.3g}")
    for name, value in figures(groups).items():
        print(f"{name} = {value:.4g}")


# DATASHEET CSV

def read_table(path):
    """[(code, vtune, vdd, f_ghz, f_previous_ghz, cycles)] of one corner, every run oscillating."""
    rows = []
    columns = ("code", "vtune_v", "vdd_v", "oscillating", "f_ghz", "f_previous_ghz", "cycles")
    for line, entry in enumerate(records.read_csv(path, columns, "pushing table"), start=2):
        where = f"{path}:{line}"
        values = [records.number(entry[column], where) for column in columns]
        if values[3] != 1:
            raise records.RecordError(f"{where}: code {entry['code']} at {entry['vtune_v']} V and vdd "
                                      f"{entry['vdd_v']} V did not oscillate ({entry.get('note') or 'no note'})")
        code, vtune, vdd, _, late, early, cycles = values
        rows.append((int(code), round(vtune, 3), vdd, late, early, int(cycles)))
    return rows


def collect(folder, output):
    corners, _ = records.read_limits()
    netlist = records.netlist_label(folder, "pushing", corners)
    lines = []
    for name, corner in corners.items():
        path = Path(folder) / "spec" / "pushing" / name / TABLE
        for code, vtune, vdd, late, early, cycles in read_table(path):
            lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", netlist, code,
                          vtune, f"{vdd:.4f}", f"{late:.9f}", f"{early:.9f}", cycles])

    command = f"{COMMAND} {folder} {output}"
    text = [f"# Generated by make pushing ({command}) from the run folder {folder}. "
            "Edit saklo/pushing.py, not this file."]
    rows = [["corner", "process", "corner_vdd_v", "temp_c", "netlist", "code", "vtune_v", "vdd_v", "f_ghz",
             "f_previous_ghz", "cycles"]] + lines
    with open(output, "w", newline="") as out:
        out.write(text[0] + "\n")
        csv.writer(out, lineterminator="\n").writerows(rows)

    # Read it back as the datasheet will, so a file it would refuse is not left behind.
    try:
        table = records.read_pushing(output, list(corners))
    except records.RecordError:
        Path(output).unlink()
        raise
    for (corner, code, vtune), entry in table["groups"].items():
        print(f"{corner:8s} code {code:2d} vtune {vtune} V: {entry['pushing']:+8.2f} MHz/V "
              f"(resolution {entry['resolution']:.2f} MHz/V)")


def main(arguments):
    if not arguments:
        bench()
    elif len(arguments) == 2:
        try:
            collect(Path(arguments[0]), Path(arguments[1]))
        except (records.RecordError, measure.MeasurementError) as error:
            sys.exit(f"pushing table not written: {error}")
    else:
        sys.exit(f"usage: {COMMAND} (as a signoff bench), or {COMMAND} RUN_FOLDER CSV")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"pushing failed: {error}", file=sys.stderr)
        sys.exit(1)
