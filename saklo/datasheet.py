import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from saklo import measure
from saklo.records import (CONFIGURATION, LIMITS, ROOT, PUSHING_CODES, TUNE_HIGH, TUNE_LOW, TYPICAL, RecordError,
                           netlist_label, number, read_csv, read_limits, read_phase_noise, read_pushing)
from saklo.startup import read_startup
from saklo.waveform import WaveformError

CODES = range(16)
MODEL_ROWS = ("pn_2g1", "pn_2g8", "pn_flatness", "model_agreement")
NOT_RUN = "not run"
NOT_AVAILABLE = "not yet available"
AGREEMENT = 1e-3  # relative; the run's logs print four or five significant digits

TABLES = "datasheet_tables.rst"
PUSHING = ROOT / "doc" / "pushing.csv"
PHASE_NOISE_CODES = ROOT / "doc" / "pn_codes.csv"
OFFSET_HZ = 1e6
BANDS_PLOT = "bands_corners.png"
STARTUP_PLOT = "startup_tt_code15.png"
PHASE_NOISE_PLOT = "pn_offset.png"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "ff_cold": "tab:purple"}


# LIMITS AND CORNERS

def spec_row(rows, name):
    if name not in rows:
        raise RecordError(f"{LIMITS.name} and {CONFIGURATION.name} have no row {name}")
    return rows[name]


def limit_text(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "reported only"


def corners_of(row, corners):
    return row.get("corners", list(corners))


# INPUT FILES

def read_values(path):
    """{row: {where: value}} from signoff's values.csv."""
    values = {}
    for line, entry in enumerate(read_csv(path, ("row", "where", "value"), "table of values"), start=2):
        name, where = entry["row"].strip(), entry["where"].strip()
        if not name or not where:
            raise RecordError(f"{path}:{line}: a row name or corner is blank")
        if where in values.setdefault(name, {}):
            raise RecordError(f"{path}:{line}: row {name} is given twice at {where}")
        values[name][where] = number(entry["value"], f"{path}:{line}")
    return values


def read_sweep(path):
    """{(code, vtune): {'f_ghz', 'swing_vpp'}} for every code at both tuning ends."""
    runs = {}
    columns = ("code", "vtune_v", "oscillating", "f_ghz", "swing_vpp")
    for line, entry in enumerate(read_csv(path, columns, "sweep table"), start=2):
        where = f"{path}:{line}"
        code, vtune = number(entry["code"], where), number(entry["vtune_v"], where)
        if code != int(code) or int(code) not in CODES:
            raise RecordError(f"{where}: {entry['code']} is not a band code")
        key = (int(code), round(vtune, 3))
        if key in runs:
            raise RecordError(f"{where}: code {key[0]} at {key[1]} V is given twice")
        if entry["oscillating"].strip() != "1":
            note = (entry.get("note") or "").strip() or "no note"
            raise RecordError(f"{where}: code {key[0]} at {key[1]} V did not oscillate ({note}), "
                              "so it has no frequency or swing")
        runs[key] = {"f_ghz": number(entry["f_ghz"], where), "swing_vpp": number(entry["swing_vpp"], where)}
        if runs[key]["f_ghz"] <= 0:
            raise RecordError(f"{where}: frequency {entry['f_ghz']} is not positive")
    missing = [f"{code} at {vtune} V" for code in CODES for vtune in (TUNE_LOW, TUNE_HIGH)
               if (code, vtune) not in runs]
    if missing:
        raise RecordError(f"{path}: no run for code {', '.join(missing)}")
    return runs


def read_figures(path, names):
    """Figures printed as 'name = value' lines by a bench, the last of each."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the bench log ({error.strerror})") from None
    found = {}
    for line in lines:
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no figure {', '.join(missing)}")
    return found


# ARITHMETIC

def spread(by_corner, corners, what):
    """(min, typ, max) over the corners, typ at the typical corner."""
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise RecordError(f"{what}: no value at {', '.join(missing)}")
    values = [by_corner[corner] for corner in corners]
    return min(values), by_corner[TYPICAL], max(values)


def tuning_gain(runs):
    """MHz/V per code over the whole tuning range, positive when frequency falls as vtune rises."""
    return {code: 1e3 * (runs[(code, TUNE_LOW)]["f_ghz"] - runs[(code, TUNE_HIGH)]["f_ghz"]) / (TUNE_HIGH - TUNE_LOW)
            for code in CODES}


def corner_values(values, name, corners):
    """{corner: value} of one row of values.csv, which must hold it at every corner given."""
    if name not in values:
        raise RecordError(f"values.csv: no row {name}")
    missing = [corner for corner in corners if corner not in values[name]]
    if missing:
        raise RecordError(f"values.csv: row {name} has no value at {', '.join(missing)}")
    return {corner: values[name][corner] for corner in corners}


def model_results(values, rows, corners, folder):
    """Model rows by corner, or None while the run folder has no model results."""
    if not any(name in values for name in MODEL_ROWS):
        if (Path(folder) / "spec" / "model").exists():
            raise RecordError(f"{folder}: spec/model exists but values.csv holds no model row")
        return None
    return {name: corner_values(values, name, corners_of(spec_row(rows, name), corners)) for name in MODEL_ROWS}


def agree(first, second):
    return abs(first - second) <= AGREEMENT * max(abs(first), abs(second))


# RUN FOLDER

class Run:
    def __init__(self, folder, corners, rows):
        self.folder = Path(folder)
        self.corners = list(corners)
        self.conditions = corners
        self.rows = rows
        spec = self.folder / "spec"
        if not spec.is_dir():
            raise RecordError(f"{self.folder}: no spec folder, so this is not a finished signoff run folder")
        self.values_path = spec / "values.csv"
        self.values = read_values(self.values_path)
        self.sweeps = {corner: read_sweep(self.sweep_path(corner)) for corner in self.corners}
        self.gains = {corner: tuning_gain(runs) for corner, runs in self.sweeps.items()}
        self.power = read_figures(spec / "power" / TYPICAL / "run.log",
                                  ("power_code0_mw", "power_code15_mw", "divider_power_code0_mw",
                                   "divider_power_code15_mw"))
        self.powerup = {corner: read_figures(spec / "powerup" / corner / "command.log",
                                             ("f_error_50ns_code0_pct", "f_error_50ns_code15_pct",
                                              "bias_error_code0_mv", "bias_error_code15_mv"))
                        for corner in self.corners}
        self.divider = {corner: read_figures(spec / "divider" / corner / "command.log", ("f_toggle_max_ghz",))
                        for corner in self.corners}
        self.netlists = {bench: netlist_label(self.folder, bench, self.corners)
                         for bench in ("sweep", "startup", "powerup", "divider")}
        self.netlists["power"] = netlist_label(self.folder, "power", [TYPICAL])
        self.model = model_results(self.values, rows, self.corners, self.folder)
        try:
            self.limits = spec_row(rows, "coverage_bottom")["max"], spec_row(rows, "coverage_top")["min"]
        except KeyError:
            raise RecordError("the coverage rows of the limits have no max or min") from None
        self.check()

    def sweep_path(self, corner):
        path = self.folder / "spec" / "sweep" / corner / "sweep_table.csv"
        if not path.parent.is_dir():
            raise RecordError(f"{self.folder}: no sweep at corner {corner}")
        return path

    def value(self, name, where):
        return corner_values(self.values, name, [where])[where]

    def by_corner(self, name):
        return corner_values(self.values, name, corners_of(spec_row(self.rows, name), self.corners))

    def samples(self, name):
        found = [value for where, value in self.values.get(name, {}).items() if where.startswith(f"{TYPICAL} sample")]
        expected = spec_row(self.rows, name).get("samples", 0)
        if not found or len(found) != expected:
            raise RecordError(f"{self.values_path}: row {name} has {len(found)} mismatch samples, "
                              f"{expected} expected")
        return found

    def check(self):
        """The sweep tables and logs must be those of the same run as values.csv."""
        pairs = []
        for corner in self.corners:
            runs = self.sweeps[corner]
            pairs.append((f"coverage_top at {corner}", self.value("coverage_top", corner),
                          runs[(0, TUNE_LOW)]["f_ghz"]))
            pairs.append((f"coverage_bottom at {corner}", self.value("coverage_bottom", corner),
                          runs[(15, TUNE_HIGH)]["f_ghz"]))
            pairs.append((f"swing at {corner}", self.value("swing", corner),
                          min(run["swing_vpp"] for run in runs.values())))
        pairs.append(("power at tt", self.value("power", TYPICAL), max(self.power.values())))
        for what, recorded, derived in pairs:
            if not agree(recorded, derived):
                raise RecordError(f"{self.folder}: {what} is {recorded:g} in values.csv but {derived:g} "
                                  "in its bench output, so the files are not from one run")


# FORMATTING

def cells(triple, digits):
    return [f"{value:.{digits}f}" for value in triple]


def typical_only(value, digits):
    return [NOT_RUN, f"{value:.{digits}f}", NOT_RUN]


def model_cells(model, name, rows, corners, digits):
    if model is None:
        return [NOT_AVAILABLE] * 3
    if corners_of(spec_row(rows, name), corners) == [TYPICAL]:
        return typical_only(model[name][TYPICAL], digits)
    return cells(spread(model[name], corners, name), digits)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        # A cell of punctuation alone (a unit of %) would read as a section adornment, so escape it.
        row = ["\\" + cell if re.fullmatch(r"[^\w\s]+", cell) else cell for cell in row]
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def part(name, lines):
    return [f".. begin {name}", ""] + lines + [f".. end {name}", ""]


def characteristic_rows(run):
    net = run.netlists
    sweep = run.sweeps
    table = []

    def spread_of(name):
        return spread(run.by_corner(name), run.corners, name)

    def per_corner(function):
        return {corner: function(corner) for corner in run.corners}

    def limit(name):
        return limit_text(spec_row(run.rows, name))

    def add(parameter, conditions, values, unit, limit, netlist, bench):
        table.append([parameter, conditions] + values + [unit, limit, netlist, bench])

    # FREQUENCY AND TUNING
    add("Highest frequency", f"code 0, vtune {TUNE_LOW} V", cells(spread_of("coverage_top"), 4), "GHz",
        limit("coverage_top"), net["sweep"], "sweep")
    add("Lowest frequency", f"code 15, vtune {TUNE_HIGH} V", cells(spread_of("coverage_bottom"), 4), "GHz",
        limit("coverage_bottom"), net["sweep"], "sweep")
    for code in (0, 15):
        gain = spread(per_corner(lambda corner: run.gains[corner][code]), run.corners, f"gain of code {code}")
        add("Tuning gain", f"code {code}, vtune {TUNE_LOW} to {TUNE_HIGH} V", cells(gain, 1), "MHz/V",
            "none", net["sweep"], "sweep")
    add("Band overlap, smallest", "adjacent codes, share of the band step", cells(spread_of("band_overlap"), 1),
        "%", limit("band_overlap"), net["sweep"], "sweep")
    add("Band step error, largest", "against the mean step, in tank capacitance",
        cells(spread_of("band_step_error"), 2), "%", limit("band_step_error"), net["sweep"], "sweep")
    add("Runs oscillating", "16 codes at both tuning ends", cells(spread_of("function"), 0), "runs",
        limit("function"), net["sweep"], "sweep")

    # SWING AND DEVICE VOLTAGE
    add("Differential tank swing, smallest", "over every code and both tuning ends", cells(spread_of("swing"), 3),
        "Vpp", limit("swing"), net["sweep"], "sweep")
    largest = spread(per_corner(lambda corner: max(run["swing_vpp"] for run in sweep[corner].values())),
                     run.corners, "largest swing")
    add("Differential tank swing, largest", "over every code and both tuning ends", cells(largest, 3), "Vpp",
        "none", net["sweep"], "sweep")
    add("Thin-oxide device voltage, largest", "steady oscillation, every code at both tuning ends",
        cells(spread_of("device_voltage"), 3), "V", limit("device_voltage"), net["sweep"], "sweep")

    # POWER
    add("Supply power", f"code 0, vtune {TUNE_LOW} V, outputs into the divider load",
        typical_only(run.power["power_code0_mw"], 2), "mW", limit("power"), net["power"], "power")
    add("Supply power", f"code 15, vtune {TUNE_HIGH} V, outputs into the divider load",
        typical_only(run.power["power_code15_mw"], 2), "mW", limit("power"), net["power"], "power")
    for code, vtune in ((0, TUNE_LOW), (15, TUNE_HIGH)):
        add("Divider and prescaler power, vdd_div", f"code {code}, vtune {vtune} V, outputs into their bench loads",
            typical_only(run.power[f"divider_power_code{code}_mw"], 2), "mW", limit("divider_power"), net["power"],
            "power")

    # START-UP
    add("Start-up, en to 90% of the final envelope", f"code 0, vtune {TUNE_LOW} V",
        cells(spread_of("startup_code0"), 3), "ns", limit("startup_code0"), net["startup"], "startup")
    add("Start-up, en to 90% of the final envelope", f"code 15, vtune {TUNE_HIGH} V",
        cells(spread_of("startup_code15"), 3), "ns", limit("startup_code15"), net["startup"], "startup")
    for code in (0, 15):
        name = f"startup_code{code}_mismatch"
        samples = run.samples(name)
        add("Start-up with mismatch", f"code {code}, {len(samples)} fixed-seed samples at {TYPICAL}, "
            "typ is their mean", cells((min(samples), float(np.mean(samples)), max(samples)), 3), "ns",
            limit(name), net["startup"], "startup")
    for code in (0, 15):
        name = f"startup_powerup_code{code}"
        add("Start-up after power-up", f"code {code}, en 100 us after pd falls",
            cells(spread_of(name), 3), "ns", limit(name), net["powerup"], "powerup")
    for code in (0, 15):
        error = spread(per_corner(lambda corner: run.powerup[corner][f"bias_error_code{code}_mv"]),
                       run.corners, f"bias error of code {code}")
        add("Bias error at en after power-up", f"code {code}, largest over the bias nodes, against the operating "
            "point", cells(error, 2), "mV", "none", net["powerup"], "powerup")
    for code in (0, 15):
        error = spread(per_corner(lambda corner: run.powerup[corner][f"f_error_50ns_code{code}_pct"]),
                       run.corners, f"frequency error of code {code}")
        add("Frequency at en + 50 ns after power-up", f"code {code}, against the end of the same run",
            cells(error, 2), "%", "none", net["powerup"], "powerup")

    # DIVIDED OUTPUTS
    add("Divided outputs correct", "16 codes at both tuning ends: I, Q at f/2, fdiv at f/16",
        cells(spread_of("divider_function"), 0), "runs", limit("divider_function"), net["sweep"], "sweep")
    add("Divider sensitivity", "input points 1.9 to 3.2 GHz that divide at 1.3 Vpp differential",
        cells(spread_of("divider_toggle"), 0), "points", limit("divider_toggle"), net["divider"], "divider")
    top = spread(per_corner(lambda corner: run.divider[corner]["f_toggle_max_ghz"]), run.corners, "toggle range")
    add("Highest input that divides", "1.3 Vpp differential, steps of 0.4 to 1 GHz above 3.2 GHz", cells(top, 1),
        "GHz", "none", net["divider"], "divider")
    for name, parameter, unit in (("quadrature_mismatch", "Quadrature error with mismatch", "deg"),
                                  ("duty_mismatch", "Duty-cycle error with mismatch", "%")):
        samples = run.samples(name)
        add(parameter, f"2.1, 2.45 and 2.8 GHz input, {len(samples)} fixed-seed samples at {TYPICAL}, typ is their "
            "mean", cells((min(samples), float(np.mean(samples)), max(samples)), 2), unit, limit(name), "schematic",
            "quadrature")
    add("Divider start after power-up", "codes 0 and 15, last 40 tank cycles of the start-up run",
        cells(spread_of("divider_start"), 0), "codes", limit("divider_start"), net["powerup"], "powerup")

    # POWER-DOWN
    add("Supply current in power-down", "pd high, en low, vdd and vdd_div together, 50 uA still sunk at iref",
        cells(spread_of("pd_current"), 3), "uA", f"{limit('pd_current')}, {limit('pd_current_typ')} at {TYPICAL}",
        net["powerup"], "powerup")
    add("Outputs in power-down", "highest of ip, in, qp, qn and fdiv", cells(spread_of("pd_outputs"), 2), "mV",
        limit("pd_outputs"), net["powerup"], "powerup")

    # PHASE NOISE
    for name, parameter, conditions, unit, digits, netlist in (
            ("pn_2g1", "Phase noise (estimate)", "1 MHz offset, tuned to 2.1 GHz", "dBc/Hz", 1, "model, estimate"),
            ("pn_2g8", "Phase noise (estimate)", "1 MHz offset, tuned to 2.8 GHz", "dBc/Hz", 1, "model, estimate"),
            ("pn_flatness", "Phase-noise spread over the codes (estimate)", "1 MHz offset, 16 codes at 0.9 V",
             "dB", 3, "model, estimate"),
            ("model_agreement", "Model frequency error, largest", "against the transient, 16 codes at 0.9 V",
             "%", 2, "model")):
        add(parameter, conditions, model_cells(run.model, name, run.rows, run.corners, digits), unit,
            limit(name), netlist, "model")
    return table


def band_code_rows(run):
    runs = run.sweeps[TYPICAL]
    return [[str(code)] + list(f"{code:04b}") +
            [f"{runs[(code, TUNE_LOW)]['f_ghz']:.4f}", f"{runs[(code, TUNE_HIGH)]['f_ghz']:.4f}"] for code in CODES]


def per_code_rows(run):
    rows = []
    for code in CODES:
        row = [str(code)]
        for vtune in (TUNE_LOW, TUNE_HIGH):
            by_corner = {corner: run.sweeps[corner][(code, vtune)]["f_ghz"] for corner in run.corners}
            row += cells(spread(by_corner, run.corners, f"code {code} at {vtune} V"), 4)
        gains = {corner: run.gains[corner][code] for corner in run.corners}
        row += cells(spread(gains, run.corners, f"gain of code {code}"), 1)
        rows.append(row)
    return rows


def pushing_rows(pushing, corners):
    rows = []
    for corner in corners:
        for code in PUSHING_CODES:
            for vtune in (TUNE_LOW, TUNE_HIGH):
                entry = pushing["groups"][(corner, code, vtune)]
                rows.append([corner, str(code), f"{vtune}", ", ".join(f"{vdd:.3f}" for vdd in entry["vdds"]),
                             ", ".join(f"{value:.5f}" for value in entry["f_ghz"]), f"{entry['pushing']:.1f}",
                             f"{entry['resolution']:.2f}"])
    return rows


def pushing_part(pushing, corners):
    worst = max(entry["resolution"] for entry in pushing["groups"].values())
    spans = {round(1e3 * (max(entry["vdds"]) - min(entry["vdds"]))) for entry in pushing["groups"].values()}
    span = " or ".join(f"{value:g}" for value in sorted(spans))
    cycles = pushing["cycles"]
    return [
        f"Supply pushing is the slope of frequency against vdd, fitted over runs that span {span} mV of vdd "
        "inside the supply range at each corner, one of them at the corner's own vdd. It was read from "
        f"``{PUSHING.name}``, which ``make pushing`` wrote from the run folder ``{pushing['folder']}`` "
        f"({pushing['netlist']}, pushing bench). The code pins, en and the divider load's supply follow vdd in "
        "the testbench, while iref (50 uA) and vtune are held. Each frequency is the mean over the last "
        f"{cycles} cycles of its run, and the resolution is how far the slope moves when it is fitted over the "
        f"{cycles} cycles before. The resolution is at most {worst:.2f} MHz/V.", ""] + list_table(
        ["Corner", "Code", "vtune (V)", "vdd (V)", "Frequency (GHz)", "Pushing (MHz/V)", "Resolution (MHz/V)"],
        pushing_rows(pushing, corners), widths=[10, 6, 8, 20, 26, 10, 10])


def supply_noise(pushing_mhz_v, phase_noise_dbc, offset=OFFSET_HZ):
    """Supply noise density (V/rtHz) whose pushing term, (K e)^2 / (2 fm^2), equals the phase noise."""
    if pushing_mhz_v == 0:
        return math.inf
    return offset * math.sqrt(2 * 10 ** (phase_noise_dbc / 10)) / abs(pushing_mhz_v * 1e6)


def supply_noise_rows(pushing, noise, corners):
    """Every corner, code and tuning end of the pushing table, the tightest supply first."""
    entries = []
    for corner in corners:
        for code in PUSHING_CODES:
            for vtune in (TUNE_LOW, TUNE_HIGH):
                slope = pushing["groups"][(corner, code, vtune)]["pushing"]
                own = noise["table"][(corner, code)]
                entries.append((supply_noise(slope, own), corner, code, vtune, slope, own))
    return [[corner, str(code), f"{vtune}", f"{slope:.1f}", f"{own:.1f}", f"{1e9 * density:.1f}"]
            for density, corner, code, vtune, slope, own in sorted(entries)]


def supply_noise_part(pushing, noise, corners):
    return [
        "The supply noise below, at 1 MHz from the carrier, adds through the pushing as much phase noise as the "
        "VCO makes itself, so a quieter supply keeps the total within 3 dB of the VCO's own. It is "
        "f_m sqrt(2 L) / |K|, with K the pushing above and L the model's phase noise at 1 MHz of the same code at "
        f"0.9 V, an estimate read from ``{PHASE_NOISE_CODES.name}``, which ``make pn-records`` wrote from the run "
        f"folder ``{noise['folder']}``. The tightest case comes first.", ""] + list_table(
        ["Corner", "Code", "vtune (V)", "Pushing (MHz/V)", "Own phase noise (dBc/Hz)", "Supply noise (nV/rtHz)"],
        supply_noise_rows(pushing, noise, corners), widths=[12, 8, 10, 14, 16, 16])


def corner_rows(run):
    rows = []
    for name in run.corners:
        corner = run.conditions[name]
        passives = "nominal"
        if "res" in corner or "cap" in corner:
            passives = f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"
        rows.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return rows


def tables_text(run, command, output, startup, pushing, noise):
    lines = [f".. Generated by {command} from the signoff run folder {run.folder}. "
             "Edit saklo/datasheet.py, not this file.", ""]

    lines += part("source", [
        f"Every figure in these tables but the supply pushing was read from the signoff run folder "
        f"``{run.folder}``. "
        f"Minimum and maximum are taken over the corners below and typical is the {TYPICAL} corner.", ""] +
        list_table(["Corner", "Process", "Supply", "Temperature", "Passives"], corner_rows(run)))

    lines += part("characteristics", list_table(
        ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Netlist", "Bench"],
        characteristic_rows(run), widths=[16, 20, 8, 8, 8, 6, 9, 9, 7]))

    lines += part("codes", list_table(
        ["Code", "b3", "b2", "b1", "b0", f"f at {TUNE_LOW} V (GHz)", f"f at {TUNE_HIGH} V (GHz)"],
        band_code_rows(run)))

    lines += part("per-code", list_table(
        ["Code", f"f at {TUNE_LOW} V, min", "typ", "max", f"f at {TUNE_HIGH} V, min", "typ", "max",
         "Gain (MHz/V), min", "typ", "max"], per_code_rows(run)))

    lines += part("pushing", pushing_part(pushing, run.corners))
    lines += part("supply-noise", supply_noise_part(pushing, noise, run.corners))

    lines += part("bands-figure", [
        f".. figure:: {BANDS_PLOT}", "",
        f"   Band of every code from vtune {TUNE_HIGH} V (bottom) to {TUNE_LOW} V (top) at the four corners, "
        f"{run.netlists['sweep']} (sweep bench of the run above).", ""])

    t90, envelope, frequency = startup
    steady = run.sweeps[TYPICAL][(15, TUNE_HIGH)]
    lines += part("startup-figure", [
        f".. figure:: {STARTUP_PLOT}", "",
        f"   Differential tank voltage after en at {TYPICAL}, code 15, vtune {TUNE_HIGH} V, "
        f"{run.netlists['startup']} (startup bench of the run above). The envelope last enters 90% of its final "
        f"value {t90:.3f} ns after en. The run ends at {2 * envelope:.3f} Vpp and {frequency:.4f} GHz, the "
        f"mean over its last 20 ns, where the sweep reads {steady['swing_vpp']:.3f} Vpp and "
        f"{steady['f_ghz']:.4f} GHz for the same code.", ""])

    if run.model is None:
        noise = [f"Phase noise is {NOT_AVAILABLE}, because the run folder holds no results of the model bench.", ""]
    elif not (Path(output) / PHASE_NOISE_PLOT).is_file():
        noise = [f"The plot of phase noise against offset is {NOT_AVAILABLE}, because {PHASE_NOISE_PLOT} has not "
                 "been made.", ""]
    else:
        noise = [f".. figure:: {PHASE_NOISE_PLOT}", "",
                 "   Phase noise against offset from the model, an estimate.", ""]
    lines += part("phase-noise", noise)
    return "\n".join(lines)


# PLOTS

def plot_bands(run, path):
    bottom, top = run.limits
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    width = 0.8 / len(run.corners)
    for index, corner in enumerate(run.corners):
        offset = (index - (len(run.corners) - 1) / 2) * width
        runs = run.sweeps[corner]
        axes.vlines([code + offset for code in CODES], [runs[(code, TUNE_HIGH)]["f_ghz"] for code in CODES],
                    [runs[(code, TUNE_LOW)]["f_ghz"] for code in CODES], colors=COLOURS.get(corner, "0.3"),
                    linewidth=2.5, label=corner)
    axes.axhline(bottom, color="black", linestyle="--", linewidth=0.8, label=f"{bottom:g} and {top:g} GHz")
    axes.axhline(top, color="black", linestyle="--", linewidth=0.8)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Band coverage, vtune {TUNE_LOW} to {TUNE_HIGH} V, {run.netlists['sweep']}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def startup_trace(run):
    """Time after en, differential voltage, t90 and the final envelope and frequency at tt, code 15."""
    path = run.folder / "spec" / "startup" / TYPICAL / "startup_code15.txt"
    vdd = run.conditions[TYPICAL]["vdd"]
    try:
        time, differential, t_enable = read_startup(path, vdd)
        t90 = measure.startup_time(time, differential, t_enable)
        envelope, frequency = measure.settled_oscillation(time, differential)
    except measure.MeasurementError as error:
        raise RecordError(f"{path}: {error}") from None
    recorded = run.value("startup_code15", TYPICAL) * 1e-9
    if not agree(t90, recorded):
        raise RecordError(f"{path}: start-up reads {t90 * 1e9:.4g} ns where values.csv holds "
                          f"{recorded * 1e9:.4g} ns, so the files are not from one run")
    return time - t_enable, differential, t90, envelope, frequency


def plot_startup(trace, path):
    after, differential, t90, envelope, _ = trace
    shown = (after >= -2e-9) & (after <= 16e-9)
    env_time, env = measure.envelope(after[shown], differential[shown])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(1e9 * after[shown], differential[shown], color="tab:blue", linewidth=0.4,
              label="v(lp) - v(ln)")
    axes.plot(1e9 * env_time, env, color="tab:orange", linewidth=1.0, label="envelope")
    axes.axhline(0.9 * envelope, color="0.4", linestyle=":", linewidth=0.8, label="90% of the final envelope")
    axes.axhline(-0.9 * envelope, color="0.4", linestyle=":", linewidth=0.8)
    axes.axvline(1e9 * t90, color="tab:red", linestyle="--", linewidth=1.0, label=f"t90 = {1e9 * t90:.3f} ns")
    axes.set_xlabel("time after en (ns)")
    axes.set_ylabel("differential tank voltage (V)")
    axes.set_title(f"Start-up at {TYPICAL}, code 15, vtune {TUNE_HIGH} V", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN

def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m saklo.datasheet RUN_FOLDER OUTPUT_FOLDER")
    folder, output = Path(arguments[0]), Path(arguments[1])
    command = "python3 -m saklo.datasheet " + " ".join(arguments)
    try:
        if not folder.is_dir():
            raise RecordError(f"{folder}: no such run folder")
        if not output.is_dir():
            raise RecordError(f"{output}: no such output folder")
        corners, rows = read_limits()
        pushing = read_pushing(PUSHING, list(corners))
        noise = read_phase_noise(PHASE_NOISE_CODES, list(corners))
        run = Run(folder, corners, rows)
        trace = startup_trace(run)
        t90, envelope, frequency = trace[2:]
        text = tables_text(run, command, output, (t90 * 1e9, envelope, frequency / 1e9), pushing, noise)
    except (RecordError, WaveformError, measure.MeasurementError) as error:
        sys.exit(f"datasheet not written: {error}")

    # Write only once every input has been read, so a failed run leaves the old outputs whole.
    plot_bands(run, output / BANDS_PLOT)
    plot_startup(trace, output / STARTUP_PLOT)
    (output / TABLES).write_text(text)
    print(f"wrote {output / TABLES}, {output / BANDS_PLOT} and {output / STARTUP_PLOT} from {folder}")


if __name__ == "__main__":
    main(sys.argv[1:])
