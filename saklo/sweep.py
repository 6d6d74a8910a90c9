import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from saklo import division, measure
from saklo.netlist import read_subcircuits, transistors
from saklo.runner import bench_env, bits, prepare, run_ngspice
from saklo.waveform import read_wrdata

CODES = range(16)
TUNING = (0.2, 1.6)
STOP_NS = 15.0
SAVE_FROM_NS = 6.0
STEP_PS = 4.0
CYCLES = 10
DIVIDED_CYCLES = 16  # the divided outputs are judged over the last 16 tank cycles, one fdiv period
DIVIDED = ("ip", "in", "qp", "qn", "fdiv")

# Varactor gates recover through their bias resistors in tens of us, so each run is repeated with
# corrected initial gate voltages until the gates' mean equals their bias over the last cycles.
# The first pass only finds the gates' error, over a few cycles of a shorter run.
COUPLED = (("xdut.xosc.xvar.gp", "xdut.xosc.vgate"), ("xdut.xosc.xvar.gn", "xdut.xosc.vgate"))
BUFFER_OUTPUTS = ("v(xdut.outp)", "v(xdut.outn)")

# With en high at the operating point the buffer's outputs sit at one level, both latches of the
# divider are transparent and the chain has no stable state. At ff_cold the operating point
# failed and fell back to a transient one that ran for over 20 minutes. Each latch starts with
# its p node high, as it may, because the divider has no reset.
LATCHES = ("xdiv.m", "xdiv.s", "xpre.m1", "xpre.s1", "xpre.m2", "xpre.s2", "xpre.m3", "xpre.s3")
BIAS_TOLERANCE = 2e-3
MAX_PASSES = 4
FIRST_PASS_NS = 8.0
FIRST_STEP_PS = 8.0  # the gates' mean needs no accurate frequency
FIRST_SAVE_FROM_NS = 3.0
FIRST_CYCLES = 5

DECK = """\
* SAKLO {bench}, code {code}, vtune {vtune} V, pass {npass}
.include {header}
.include {netlist}
.include {root}/cells/vco_osc.spice
.include {root}/cells/saklo_vco.spice
.include {root}/benches/coil.spice
{supply}.param bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0} vtune={vtune} en_low={{vdd}} t_en=0
.include {root}/benches/fixture.spice
xcoil lp ln 0 coil

* KICK
ikick lp ln pulse(0 0.5m 0.1n 50p 50p 0.2n 1)
{ics}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save {saves}
tran {step}p {stop}n {save_from}n
wrdata wave.txt {waves}
wrdata devices.txt {device_nets}
rusage all
.endc
.end
"""


@dataclass
class Run:
    code: int
    vtune: float
    folder: Path
    vdd: float = None  # the corner's own when None
    stop_ns: float = STOP_NS
    save_from_ns: float = SAVE_FROM_NS
    first_pass_ns: float = FIRST_PASS_NS  # None runs every pass at full length
    passes: int = 0
    ics: dict = field(default_factory=dict)
    oscillating: bool = False
    frequency: float = float("nan")
    swing: float = float("nan")
    device_v: float = float("nan")
    device: str = ""
    bias_error: float = float("nan")
    bias_history: list = field(default_factory=list)
    divides: bool = False
    divider_faults: list = field(default_factory=list)
    points: int = 0
    seconds: float = 0.0
    note: str = ""


def device_list(header_netlist, root):
    subcircuits = read_subcircuits([header_netlist, root / "cells" / "vco_osc.spice", root / "cells" / "saklo_vco.spice"])
    ports = ["vdd", "vdd_div", "0", "iref", "en", "pd", "vtune", "b3", "b2", "b1", "b0", "lp", "ln", "ip", "in", "qp", "qn",
             "fdiv"]
    return list(transistors(subcircuits, "saklo_vco", "xdut", ports))


def write_deck(run, env, devices, bench="sweep", stop_ns=None, save_from_ns=None, step_ps=STEP_PS):
    nets = sorted({net for _, _, pins in devices for net in pins if net != "0"})
    waves = (["v(lp)", "v(ln)", *BUFFER_OUTPUTS] + [f"v({node})" for pair in COUPLED for node in pair]
             + [f"v({name})" for name in DIVIDED])
    waves = list(dict.fromkeys(waves))
    vdd = env["vdd"] if run.vdd is None else run.vdd
    ics = "\n".join([f".ic v({node})={value:.6f}" for node, value in run.ics.items()]
                    + [f".ic v(xdut.{latch}p)={vdd:.4f} v(xdut.{latch}n)=0" for latch in LATCHES])
    # A supply of the run's own follows the header's .param vdd, and ngspice keeps the later one.
    # The divider's supply moves with it, as it must in use.
    supply = "" if run.vdd is None else f".param vdd={run.vdd:.4f} vdd_div={run.vdd:.4f}\n"
    deck = DECK.format(
        bench=bench, supply=supply, code=run.code, vtune=run.vtune, npass=run.passes, header=env["header"],
        netlist=env["netlist"], root=env["root"], ics=ics, step=step_ps, stop=stop_ns or run.stop_ns,
        save_from=save_from_ns or run.save_from_ns,
        saves=" ".join(dict.fromkeys(waves + [f"v({net})" for net in nets])),
        waves=" ".join(waves), device_nets=" ".join(f"v({net})" for net in nets),
        **bits(run.code))
    (run.folder / "run.sp").write_text(deck)
    return nets


def simulate(run):
    text = run_ngspice(run.folder, "run.sp", run.folder / f"pass{run.passes}.log")
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", text)
    run.points += int(points.group(1)) if points else 0
    run.seconds += float(seconds.group(1)) if seconds else 0.0


def evaluate(run, env, nets, devices, tolerance=BIAS_TOLERANCE):
    wave = read_wrdata(run.folder / "wave.txt", ["v(lp)", "v(ln)", *BUFFER_OUTPUTS] + [f"v({name})" for name in DIVIDED])
    time = wave["time"]
    differential = wave["v(lp)"] - wave["v(ln)"]
    try:
        edges = measure.cycle_edges(time, differential, CYCLES)
    except measure.MeasurementError as error:
        run.oscillating, run.note = False, str(error)
        return
    window = (time >= edges[0]) & (time <= edges[-1])
    swings = measure.cycle_swings(time, differential, CYCLES)
    run.frequency = measure.frequency(time, differential, CYCLES)
    run.swing = swings.mean()
    steady = measure.is_steady(swings)
    vdd = env["vdd"] if run.vdd is None else run.vdd
    rails = all(measure.rail_to_rail(time, wave[name], edges, vdd) for name in BUFFER_OUTPUTS)
    run.oscillating = steady and rails and run.swing > 0.1
    run.note = "" if run.oscillating else ("swing not steady" if not steady else "buffer not rail to rail")
    if run.oscillating:
        run.divider_faults = divided_faults(time, differential, wave, env["vdd_div"] if run.vdd is None else run.vdd)
        run.divides = not run.divider_faults

    correct_gates(run, wave, window, tolerance)

    levels = read_wrdata(run.folder / "devices.txt")
    stamp = levels["time"]
    inside = (stamp >= edges[0]) & (stamp <= edges[-1])
    worst, where = 0.0, ""
    for name, model, pins in devices:
        traces = [levels[f"v({pin})"][inside] if pin != "0" else np.zeros(inside.sum()) for pin in pins]
        for i in range(4):
            for j in range(i + 1, 4):
                peak = np.max(np.abs(traces[i] - traces[j]))
                if peak > worst:
                    worst, where = peak, name
    run.device_v, run.device = worst, where


def divided_faults(time, differential, wave, vdd_div):
    """Reasons why the divided outputs are wrong over the last tank cycles of the run."""
    try:
        edges = measure.cycle_edges(time, differential, DIVIDED_CYCLES)
        frequency = DIVIDED_CYCLES / (edges[-1] - edges[0])
        waves = {name: wave[f"v({name})"] for name in DIVIDED}
        return division.chain_faults(time, waves, frequency, vdd_div, edges[0], DIVIDED_CYCLES)
    except measure.MeasurementError as error:
        return [str(error)]


def correct_gates(run, wave, window, tolerance):
    """The gates' largest error against their bias over the window, and new initial voltages."""
    errors = {}
    for gate, bias in COUPLED:
        errors[gate] = wave[f"v({gate})"][window].mean() - wave[f"v({bias})"][window].mean()
    run.bias_error = max(abs(value) for value in errors.values())
    run.bias_history.append(run.bias_error)
    if run.bias_error > tolerance:
        for gate, bias in COUPLED:
            start = run.ics.get(gate, wave[f"v({bias})"][window].mean())
            run.ics[gate] = start - errors[gate]


def first_pass(run, tolerance):
    """Gate correction from the short first pass; a run with too few cycles yet keeps its start."""
    names = [f"v({node})" for pair in COUPLED for node in pair]
    wave = read_wrdata(run.folder / "wave.txt", ["v(lp)", "v(ln)"] + names)
    time = wave["time"]
    try:
        edges = measure.cycle_edges(time, wave["v(lp)"] - wave["v(ln)"], FIRST_CYCLES)
    except measure.MeasurementError:
        return
    correct_gates(run, wave, (time >= edges[0]) & (time <= edges[-1]), tolerance)


def execute(run, env, devices, bench="sweep", tolerance=BIAS_TOLERANCE, most_passes=MAX_PASSES):
    prepare(run.folder)
    if run.first_pass_ns is not None:
        run.passes += 1
        write_deck(run, env, devices, bench, run.first_pass_ns, FIRST_SAVE_FROM_NS, FIRST_STEP_PS)
        simulate(run)
        first_pass(run, tolerance)
    while True:
        run.passes += 1
        nets = write_deck(run, env, devices, bench)
        simulate(run)
        evaluate(run, env, nets, devices, tolerance)
        if not run.oscillating or run.bias_error <= tolerance:
            return run
        if run.passes >= most_passes:
            run.oscillating = False
            run.note = f"varactor bias still {run.bias_error * 1e3:.1f} mV off after {run.passes} passes"
            return run


def figures(runs):
    """The sweep's figures from all its runs; a figure that cannot be taken is left out."""
    results = {"runs_oscillating": sum(run.oscillating for run in runs), "divider_runs": sum(run.divides for run in runs)}
    good = [run for run in runs if run.oscillating]
    if good:
        results["f_low_ghz"] = min(run.frequency for run in good) / 1e9
        results["f_high_ghz"] = max(run.frequency for run in good) / 1e9
        results["swing_min_vpp"] = min(run.swing for run in good)
        results["device_v_max"] = max(run.device_v for run in good)
    if len(good) == len(runs):
        table = {(run.code, run.vtune): run.frequency for run in runs}
        f_top = [table[(code, TUNING[0])] for code in CODES]
        f_bottom = [table[(code, TUNING[1])] for code in CODES]
        try:
            results["overlap_min_pct"] = float(np.min(measure.band_overlaps(f_top, f_bottom)))
            results["step_error_max_pct"] = float(np.max(np.abs(measure.step_errors(f_top, f_bottom))))
        except measure.MeasurementError as error:
            print(f"# band coverage not measured: {error}", file=sys.stderr)
    return results


def main():
    env = bench_env()
    root, folder = env["root"], env["folder"]
    jobs = int(os.environ.get("SAKLO_JOBS", os.cpu_count() or 1))
    devices = device_list(env["netlist"], root)
    runs = [Run(code, vtune, folder / f"run_c{code:02d}_v{vtune:.1f}") for code in CODES for vtune in TUNING]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda run: execute(run, env, devices), runs))

    with open(folder / "sweep_table.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "vtune_v", "oscillating", "f_ghz", "swing_vpp", "device_v_max", "device",
                         "bias_error_mv_by_pass", "passes", "points", "cpu_s", "note", "divides", "divider_faults"])
        for run in done:
            writer.writerow([run.code, run.vtune, int(run.oscillating), f"{run.frequency / 1e9:.5f}",
                             f"{run.swing:.4f}", f"{run.device_v:.4f}", run.device,
                             "/".join(f"{value * 1e3:.2f}" for value in run.bias_history), run.passes, run.points, f"{run.seconds:.2f}", run.note,
                             int(run.divides), "; ".join(run.divider_faults)])

    for name, value in figures(done).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
