import csv
import dataclasses
import math
import os
import sys
import threading

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from saklo import isf, measure, model  # noqa: E402
from saklo import modelbench as bench  # noqa: E402
from saklo.modelbench import BenchError, Point  # noqa: E402
from saklo.runner import bench_env  # noqa: E402
from saklo.waveform import read_wrdata  # noqa: E402

CODES = (0, 15)
VTUNE = 0.9
OFFSET = 1e6
AGREEMENT_DB = 0.5

# Injection at 32 phases: one kick per run, read 8 to 18 ns after it against the quiet run.
PHASE_COUNT = 32
KICK_AFTER_NS = 8.0
READ_FROM_NS = 8.0
READ_TO_NS = 18.0
STOP_NS = 28.0
FIT_HARMONICS = (1, 3, 5)

# Long follow at code 0: the shift 2 to 150 ns after a kick at 0 and 90 degrees, a kick of the
# other sign and a kick of no charge, whose drift is the simulator's own.
FOLLOW_NS = 150.0
FOLLOW_WINDOW_NS = 2.0
FOLLOW_DELAYS_NS = (2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 130, 140, 148)
DRIFT_FROM_NS = 10.0
WINDOWS_NS = (("early", 10.0, 12.0), ("middle", 40.0, 50.0), ("late", FOLLOW_NS - 10.0, FOLLOW_NS))
NODES = ("xdut.xvar.gp", "xdut.xvar.gn", "xdut.vgate", "xdut.vwell", "xdut.tail", "xdut.pgate", "xdut.xhold.hold")

# AM-to-PM: code 0 across its tuning range and code 15 at the centre, each with drives at held
# and stepped common mode
ATTRIBUTION = ((0, 0.2), (0, 0.9), (0, 1.6), (15, 0.9))
CM_STEP = 0.02
ATTRIBUTION_STOP_NS = 24.0


# RUNS
def deck(env, point, stop, injection, nodes=()):
    """The model bench's transient of a settled point, with optional kicks and probed nodes."""
    ics = "\n".join(f".ic v({node})={value:.6f}" for node, value in point.ics.items())
    names = " ".join(["v(lp)", "v(ln)"] + [f"v({node})" for node in nodes])
    text = bench.head(env, f"injection, code {point.code}, vtune {point.vtune:.3f} V", point.code, point.vtune, True)
    return text + bench.TRANSIENT.format(injection=injection, ics=ics, nodes=names, step=bench.STEP_PS, stop=stop,
                                         save_from=bench.SAVE_FROM_NS)


def simulate(env, name, text, nodes=()):
    folder = bench.run(env, name, text, "Accepted timepoints")
    wave = read_wrdata(folder / "wave.txt", ["v(lp)", "v(ln)"] + [f"v({node})" for node in nodes])
    wave["differential"] = wave["v(lp)"] - wave["v(ln)"]
    return wave


def kicked(env, point, name, stop, times, charge, nodes=()):
    source = isf.pulse_source("iinj", "lp", "ln", times, charge, bench.KICK_WIDTH)
    return simulate(env, name, deck(env, point, stop, source, nodes), nodes)


def kick_charge(point):
    return bench.KICK_SHARE * point.amplitude / ((2 * math.pi * point.frequency) ** 2 * bench.COIL_ESTIMATE)


def settled(env, code, vtune, tables, coil):
    point = bench.transient(env, Point(code, vtune, "isf"))
    bench.evaluate(env, point, tables, coil)
    return point


def leeson(point, factor, temperature):
    results = dict(point.results, factor=factor)
    probe = dataclasses.replace(point, results=results)
    return bench.phase_noise(probe, [OFFSET], temperature)[1][0]["leeson"]


# 32 PHASES
def phase_sweep(env, point):
    """Sensitivity at PHASE_COUNT phases, its fit, and the Leeson term it gives against the model's."""
    tag = f"c{point.code:02d}"
    reference = simulate(env, f"isf_{tag}_reference", deck(env, point, STOP_NS, ""))
    time, differential = reference["time"], reference["differential"]
    charge = kick_charge(point)
    scale = point.results["isf_scale"]
    targets = 2 * math.pi * np.arange(PHASE_COUNT) / PHASE_COUNT
    times = [isf.time_at_phase(time, differential, theta, KICK_AFTER_NS * 1e-9) for theta in targets]

    def one(job):
        index, kick = job
        size = 0.0 if index is None else charge
        name = f"isf_{tag}_null" if index is None else f"isf_{tag}_k{index:02d}"
        wave = kicked(env, point, name, STOP_NS, [kick], size)
        shift, scatter = isf.phase_shift(time, differential, wave["time"], wave["differential"],
                                         kick + READ_FROM_NS * 1e-9, kick + READ_TO_NS * 1e-9)
        return shift, scatter

    jobs = list(enumerate(times)) + [(None, times[0])]
    outcomes = bench.pool_map(env, one, jobs)
    thetas = np.array([isf.phase_at(time, differential, kick) for kick in times])
    shifts = np.array([shift for shift, _ in outcomes[:-1]])
    gammas = shifts / charge * scale
    floor = abs(outcomes[-1][0])
    coefficients = isf.fit(thetas, gammas, FIT_HARMONICS)
    residual = float(np.sqrt(np.mean((gammas - isf.gamma(coefficients, thetas)) ** 2)))

    model_leeson = leeson(point, point.results["factor"], env["temp"])
    measured_factor = bench.weighted_factor(point.results["densities"], point.results["conductance"], env["temp"],
                                            coefficients)
    measured_leeson = leeson(point, measured_factor, env["temp"])
    rms = float(np.sqrt(np.mean(gammas ** 2)))
    return {
        "code": point.code, "f0": point.results["f0"], "amplitude": point.amplitude, "charge": charge,
        "thetas": thetas, "gammas": gammas, "fit": coefficients, "residual": residual, "rms": rms,
        "floor": floor / charge * scale, "floor_fs": floor / (2 * math.pi * point.frequency) * 1e15,
        "largest_fs": float(np.max(np.abs(shifts))) / (2 * math.pi * point.frequency) * 1e15,
        "scatter": max(scatter for _, scatter in outcomes) / charge * scale,
        "model_fit": point.results["isf"], "model_factor": point.results["factor"],
        "ideal_factor": point.results["factor_ideal"], "measured_factor": measured_factor,
        "model_leeson": model_leeson, "measured_leeson": measured_leeson,
        "ideal_leeson": leeson(point, point.results["factor_ideal"], env["temp"]),
    }


# LONG FOLLOW
def rising(time, differential):
    times, direction = isf.crossings(time, differential)
    return times[direction > 0]


def follow(env, point, sweep):
    """Shift and slow nodes for FOLLOW_NS after a kick, each twin against the quiet run."""
    stop = KICK_AFTER_NS + FOLLOW_NS + 8.0
    reference = simulate(env, "follow_reference", deck(env, point, stop, "", NODES), NODES)
    time, differential = reference["time"], reference["differential"]
    charge = kick_charge(point)
    scale = point.results["isf_scale"]
    at = {name: isf.time_at_phase(time, differential, theta, KICK_AFTER_NS * 1e-9)
          for name, theta in (("phase", 0.0), ("amplitude", math.pi / 2))}
    twins = {"phase": (at["phase"], charge), "amplitude": (at["amplitude"], charge),
             "negative": (at["amplitude"], -charge), "null": (at["amplitude"], 0.0)}
    waves = dict(zip(twins, bench.pool_map(
        env, lambda name: kicked(env, point, f"follow_{name}", stop, [twins[name][0]], twins[name][1], NODES), twins)))

    delays = np.array(FOLLOW_DELAYS_NS, float)
    shifts = {}
    for name, (kick, _) in twins.items():
        wave = waves[name]
        shifts[name] = np.array([isf.phase_shift(time, differential, wave["time"], wave["differential"],
                                                 kick + delay * 1e-9, kick + (delay + FOLLOW_WINDOW_NS) * 1e-9)[0]
                                 for delay in delays]) / charge * scale
    series = {
        "phase": shifts["phase"] - shifts["null"],
        "amplitude": shifts["amplitude"] - shifts["null"],
        "odd": (shifts["amplitude"] - shifts["negative"]) / 2,
        "null": shifts["null"],
    }
    late = delays >= DRIFT_FROM_NS
    slopes = {name: float(np.polyfit(delays[late], values[late], 1)[0]) for name, values in series.items()}
    to_fs = charge / scale / (2 * math.pi * point.frequency) * 1e15

    # Slow nodes: each node's mean over paired cycles, kicked twin against the null twin
    edges = {name: rising(waves[name]["time"], waves[name]["differential"]) for name in ("phase", "amplitude", "null")}
    offsets = {}
    for name in ("phase", "amplitude"):
        kick = twins[name][0]
        count = min(len(edges[name]), len(edges["null"]))
        for label, lo, hi in WINDOWS_NS:
            pick = np.nonzero((edges["null"][:count] >= kick + lo * 1e-9) & (edges["null"][:count] <= kick + hi * 1e-9))[0]
            if len(pick) < 4:
                raise BenchError(f"follow: fewer than four cycles {lo:.0f} to {hi:.0f} ns after the {name} kick")
            for node in NODES:
                values = [cycle_means(waves[twin]["time"], waves[twin][f"v({node})"], edges[twin][pick[0]:pick[-1] + 1])
                          for twin in (name, "null")]
                offsets[(name, label, node)] = float(np.mean(values[0] - values[1]))

    # What a residual slope would add at OFFSET: the phase it gathers over a period of the offset
    # counts as more sensitivity at 90 degrees, at most the slope over 1 / (2 pi OFFSET)
    span_ns = min(FOLLOW_NS, 1e9 / (2 * math.pi * OFFSET))
    extra = abs(slopes["amplitude"]) * span_ns
    worse = dict(sweep["model_fit"])
    worse["s1"] = worse["s1"] - extra if worse["s1"] < 0 else worse["s1"] + extra
    factor = bench.weighted_factor(point.results["densities"], point.results["conductance"], env["temp"], worse)
    return {"delays": delays, "series": series, "slopes": slopes, "to_fs": to_fs, "offsets": offsets,
            "extra": extra, "effect_db": 10 * math.log10(factor / point.results["factor"])}


# AM TO PM
def cycle_means(time, values, edges):
    return np.array([measure.time_mean(time, values, start, stop) for start, stop in zip(edges[:-1], edges[1:])])


def attribution(env, point, name):
    """Frequency against amplitude after a 90 degree kick, and the parts of it that the drives explain."""
    f0, scale = point.results["f0"], point.results["isf_scale"]
    coil = env["coil"]

    def frequency(capacitance):
        return model.resonance(coil["frequency"], coil["b_coil"], capacitance)

    base = bench.drive(env, point, f0, "base")[1]
    stepped = bench.drive(env, point, f0, "amplitude")[1]
    shifted = dataclasses.replace(point, label="isf_cm", common_mode=point.common_mode + CM_STEP)
    common = bench.drive(env, shifted, f0, "base")[1]
    df_dc = (frequency(base * 1.001) - frequency(base)) / (base * 1e-3)
    dc_da = (stepped - base) / (point.amplitude * bench.AMPLITUDE_STEP)
    dc_dcm = (common - base) / CM_STEP

    nodes = ("xdut.tail", "xdut.xvar.gp", "xdut.xvar.gn", "xdut.vwell")
    reference = simulate(env, f"{name}_reference", deck(env, point, ATTRIBUTION_STOP_NS, "", nodes), nodes)
    time, differential = reference["time"], reference["differential"]
    charge = kick_charge(point)
    kick = isf.time_at_phase(time, differential, math.pi / 2, KICK_AFTER_NS * 1e-9)
    twin = kicked(env, point, f"{name}_kicked", ATTRIBUTION_STOP_NS, [kick], charge, nodes)

    # Cycles after the kick, paired in order from the start of both runs
    reference_edges = rising(time, differential)
    twin_edges = rising(twin["time"], twin["differential"])
    count = min(len(reference_edges), len(twin_edges))
    pick = np.nonzero(reference_edges[:count] > kick + bench.KICK_WIDTH)[0]
    reference_edges, twin_edges = reference_edges[pick], twin_edges[pick]
    periods = np.diff(reference_edges)

    def deviation(values_name):
        if values_name == "cm":
            ref = (reference["v(lp)"] + reference["v(ln)"]) / 2
            own = (twin["v(lp)"] + twin["v(ln)"]) / 2
        else:
            ref, own = reference[f"v({values_name})"], twin[f"v({values_name})"]
        return cycle_means(twin["time"], own, twin_edges) - cycle_means(time, ref, reference_edges)

    # The first two cycles, where the voltage-limited swing sheds most of the kick, are read as a
    # shift of their own; the drives explain what the later cycles gather.
    first = isf.phase_shift(time, differential, twin["time"], twin["differential"], reference_edges[1],
                            reference_edges[3])[0]
    reference_edges, twin_edges, periods = reference_edges[2:], twin_edges[2:], periods[2:]
    response = isf.amplitude_response(time, differential, twin["time"], twin["differential"], reference_edges[0],
                                      time[-1])
    da_area = float(np.sum(response.da)) / point.frequency
    cm_area = float(np.sum(deviation("cm") * periods))
    tail_area = float(np.sum(deviation("xdut.tail") * periods))
    gate_area = float(np.sum((deviation("xdut.xvar.gp") + deviation("xdut.xvar.gn")) / 2 * periods))
    well_area = float(np.sum(deviation("xdut.vwell") * periods))
    shift = isf.phase_shift(time, differential, twin["time"], twin["differential"], time[-1] - 2e-9, time[-1])[0]

    unit = scale / charge
    return {
        "code": point.code, "vtune": point.vtune, "f0": f0, "amplitude": point.amplitude,
        "common_mode": point.common_mode, "fit": point.results["isf"], "dfda": point.results["dfda"],
        "tau": point.results["amplitude_tau"],
        "gamma_90": shift * unit, "first_cycles": first * unit, "df_dcdA": df_dc * dc_da, "df_dcm": df_dc * dc_dcm,
        "held_cm": 2 * math.pi * df_dc * dc_da * da_area * unit,
        "cm_path": 2 * math.pi * df_dc * dc_dcm * cm_area * unit,
        "gate_path": 2 * math.pi * point.results["k_gate"] * gate_area * unit,
        "well_path": 2 * math.pi * point.results["k_well"] * well_area * unit,
        "dcm_da": cm_area / da_area, "dtail_da": tail_area / da_area,
    }


# RECORDS
def write_records(folder, sweeps, trace, parts):
    with open(folder / "isf_phases.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "theta_rad", "gamma"])
        for sweep in sweeps:
            for theta, value in zip(sweep["thetas"], sweep["gammas"]):
                writer.writerow([sweep["code"], f"{theta:.5f}", f"{value:.5f}"])

    with open(folder / "isf_follow.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["delay_ns"] + list(trace["series"]))
        for index, delay in enumerate(trace["delays"]):
            writer.writerow([f"{delay:.1f}"] + [f"{values[index]:.5f}" for values in trace["series"].values()])

    with open(folder / "isf_attribution.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "vtune", "f0_ghz", "amplitude_v", "common_mode_v", "isf_c1", "isf_s1", "isf_c3",
                         "isf_s3", "dfda_mhz_per_v", "amplitude_tau_ns", "gamma_90", "first_cycles_part", "held_cm_part", "cm_path_part", "gate_path_part", "well_path_part",
                         "dcm_da", "dtail_da", "df_dc_dc_da_mhz_per_v", "df_dcm_mhz_per_v"])
        for part in parts:
            writer.writerow([part["code"], f"{part['vtune']:.3f}", f"{part['f0'] / 1e9:.5f}",
                             f"{part['amplitude']:.4f}", f"{part['common_mode']:.4f}",
                             *(f"{part['fit'][key]:.4f}" for key in ("c1", "s1", "c3", "s3")),
                             f"{part['dfda'] / 1e6:.2f}", f"{part['tau'] * 1e9:.3f}", f"{part['gamma_90']:.4f}", f"{part['first_cycles']:.4f}",
                             f"{part['held_cm']:.4f}", f"{part['cm_path']:.4f}", f"{part['gate_path']:.4f}", f"{part['well_path']:.4f}", f"{part['dcm_da']:.4f}",
                             f"{part['dtail_da']:.4f}", f"{part['df_dcdA'] / 1e6:.2f}", f"{part['df_dcm'] / 1e6:.2f}"])


def plot(folder, sweeps):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    grid = np.linspace(0, 2 * math.pi, 361)
    for sweep, colour in zip(sweeps, ("tab:blue", "tab:orange")):
        label = f"code {sweep['code']}"
        axes.plot(np.degrees(sweep["thetas"]), sweep["gammas"], "o", color=colour, markersize=3,
                  label=f"{label}, {PHASE_COUNT} kicks")
        axes.plot(np.degrees(grid), isf.gamma(sweep["model_fit"], grid), color=colour,
                  label=f"{label}, model's 4-kick fit")
    axes.plot(np.degrees(grid), np.cos(grid), color="0.5", linestyle="--", label="ideal tank, cos")
    axes.set_xlabel("phase of the tank voltage A sin(theta) (degrees)")
    axes.set_ylabel("impulse sensitivity (units of C A)")
    axes.set_xticks(range(0, 361, 45))
    axes.set_title("Impulse sensitivity at tt, vtune 0.9 V (make isf)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "isf.png")


def main():
    env = bench_env()
    env["temp"] = float(os.environ["SIGNOFF_TEMP"])
    env["slots"] = threading.BoundedSemaphore(int(os.environ.get("SAKLO_JOBS", os.cpu_count() or 1)))
    vtunes = sorted({vtune for _, vtune in ATTRIBUTION} | {VTUNE})
    tables = bench.loss_tables(env, sorted({code for code, _ in ATTRIBUTION}), vtunes)
    env["coil"] = tables[(0, VTUNE)]

    points = bench.pool_map(env, lambda job: settled(env, job[0], job[1], tables, env["coil"]), ATTRIBUTION)
    points = dict(zip(ATTRIBUTION, points))

    sweeps = bench.pool_map(env, lambda code: phase_sweep(env, points[(code, VTUNE)]), CODES)
    trace = follow(env, points[(0, VTUNE)], sweeps[0])
    parts = bench.pool_map(env, lambda job: attribution(env, points[job], f"am_c{job[0]:02d}_v{job[1]:.3f}"),
                           ATTRIBUTION)
    write_records(env["folder"], sweeps, trace, parts)
    plot(env["folder"], sweeps)

    for sweep in sweeps:
        code = f"c{sweep['code']}"
        fit = sweep["fit"]
        print(f"{code}_c1_rms = {fit['c1'] / sweep['rms']:.4f}")
        print(f"{code}_s1_rms = {fit['s1'] / sweep['rms']:.4f}")
        for key in ("c1", "s1", "c3", "s3", "c5", "s5"):
            print(f"{code}_{key} = {fit[key]:.4f}")
        for key in ("c1", "s1", "c3", "s3"):
            print(f"{code}_model_{key} = {sweep['model_fit'][key]:.4f}")
        print(f"{code}_fit_residual = {sweep['residual']:.4f}")
        print(f"{code}_floor = {sweep['floor']:.2e}")
        print(f"{code}_floor_fs = {sweep['floor_fs']:.3f}")
        print(f"{code}_largest_shift_fs = {sweep['largest_fs']:.1f}")
        print(f"{code}_scatter = {sweep['scatter']:.2e}")
        print(f"{code}_factor_ideal = {sweep['ideal_factor']:.3f}")
        print(f"{code}_factor_model = {sweep['model_factor']:.3f}")
        print(f"{code}_factor_32 = {sweep['measured_factor']:.3f}")
        print(f"{code}_leeson_ideal_dbc = {sweep['ideal_leeson']:.2f}")
        print(f"{code}_leeson_model_dbc = {sweep['model_leeson']:.2f}")
        print(f"{code}_leeson_32_dbc = {sweep['measured_leeson']:.2f}")
        print(f"{code}_leeson_gap_db = {sweep['model_leeson'] - sweep['measured_leeson']:.3f}")
    for name, slope in trace["slopes"].items():
        print(f"follow_{name}_slope_per_ns = {slope:.2e}")
        print(f"follow_{name}_slope_fs_per_ns = {slope * trace['to_fs']:.4f}")
    print(f"follow_extra_at_1mhz = {trace['extra']:.4f}")
    print(f"follow_effect_at_1mhz_db = {trace['effect_db']:.4f}")
    for (name, label, node), value in trace["offsets"].items():
        print(f"follow_{name}_{label}_{node.replace('xdut.', '').replace('.', '_')}_uv = {value * 1e6:.1f}")

    misses = [sweep["code"] for sweep in sweeps
              if abs(sweep["model_leeson"] - sweep["measured_leeson"]) > AGREEMENT_DB]
    if misses:
        print(f"isf: the model's Leeson term is more than {AGREEMENT_DB} dB from the {PHASE_COUNT}-phase run "
              f"at code {', '.join(map(str, misses))}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"isf failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
