import csv
import math
import os
import re
import sys
import threading
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from saklo import isf, measure, model
from saklo.runner import bench_env, bits, prepare, run_ngspice
from saklo.waveform import read_wrdata

CODES = range(16)
CENTRE = 0.9
TYPICAL = "tt"
GRID = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
TARGETS = (("2g1", 2.1e9), ("2g8", 2.8e9))
OFFSET = 1e6
RECORD_OFFSETS = "dec 4 1e4 1e7"
AC_SPAN = (1.4e9, 4.2e9, 57)
PHASES = (np.arange(6) + 0.5) * (math.pi / 2) / 6

# Transient passes: a short first one finds the varactor gates' error over its last whole
# cycles, and longer ones repeat with corrected gate voltages until the gates sit at their bias.
# The pass that lands there is also the reference of the injection run. A point that starts from
# another point's corrected gate voltages skips the short pass.
FIRST_PASS_NS = 8.0
FIRST_STEP_PS = 8.0  # the gates' mean needs no accurate frequency
STEP_PS = 4.0
FIRST_CYCLES = 5
PASS_NS = 24.0
FREQUENCY_PASS_NS = 15.0  # a point with no kicked twin needs its last cycles only
SAVE_FROM_NS = 4.0
CYCLES = 10
BIAS_TOLERANCE = 2e-3
MAX_PASSES = 4

# Charge injection: four kicks 4 ns apart in the kicked twin of the last pass, each 2% of an
# estimate of C A, read over the 1.2 ns before the next kick. The 90 degree kick comes last, so
# the amplitude's recovery after it can be followed to the end of the run.
KICK_PHASES = (0.0, math.pi / 4, 3 * math.pi / 4, math.pi / 2)
KICK_FROM_NS = 8.0
KICK_SPACING_NS = 4.0
KICK_WINDOW_NS = 1.2
KICK_WIDTH = 8e-12
KICK_SHARE = 0.02
KICK_HARMONICS = (1, 3)
COIL_ESTIMATE = 3.0e-9  # sizes the kick only; the sensitivity is scaled by the model's own C

# Drive runs: two cycles to settle, three to measure.
SETTLE_CYCLES = 2
DRIVE_CYCLES = 3
HARMONICS = 4

# Steps for the model's derivatives
GATE_STEP = 0.02
WELL_STEP = 0.02
TUNE_STEP = 0.05
AMPLITUDE_STEP = 0.03  # dC/dA of the AM-to-PM record (make isf)

# Pushing: the converged transient run again with this current added into and taken from the
# tail node. Drives at the held waveform read a quarter to a sixth of the gain, because they hold
# the amplitude and common mode that the tail current moves. The row's check uses a step twice
# as large.
TAIL_STEP = 50e-6
CHECK_STEP = 100e-6

# The footer carries the whole core current, and it stays schematic, so its name is stable.
CORE_CURRENT = "@m.xdut.xfoot.xfooter.msky130_fd_pr__nfet_01v8[id]"

HEAD = """\
* SAKLO model, {what}
.include {header}
.include {netlist}
.include {root}/cells/vco_osc.spice
.include {root}/benches/coil.spice
.param bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0} vtune={vtune} en_low={en_low} t_en={t_en}
.include {root}/benches/fixture_osc.spice
"""

TRANSIENT = """\
xcoil lp ln 0 coil
ikick lp ln pulse(0 0.5m 0.1n 50p 50p 0.2n 1)
{injection}
{ics}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save {nodes}
tran {step}p {stop}n {save_from}n
wrdata wave.txt {nodes}
rusage all
.endc
.end
"""

# The drive sources hold each tank node on the transient's own waveform (common mode and the
# first harmonics, with their phases against the differential fundamental) at the model's
# frequency, so the core sees the oscillation's own large signal. A pure sinusoid leaves out
# the harmonics' pull on the frequency, 1.9% at the top band. The sources are measuring
# instruments, not part of the VCO.
DRIVE = """\
{sources}
{ics}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vdp) i(vdn)
tran 4p {stop}
wrdata drive.txt i(vdp) i(vdn)
rusage all
.endc
.end
"""

LOSS = """\
iacp 0 lp dc 0 ac 0.5
iacn 0 ln dc 0 ac -0.5
xcoilt coil_p coil_n 0 coil
vcoilp coil_p 0 dc 0 ac 0.5
vcoiln coil_n 0 dc 0 ac -0.5
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
{steps}
.endc
.end
"""

LOSS_STEP = """\
alter vb3_bench dc = {b3}
alter vb2_bench dc = {b2}
alter vb1_bench dc = {b1}
alter vb0_bench dc = {b0}
alter vtune_bench dc = {vtune}
ac lin {points} {start} {stop}
let g_rest = real(0.5 / (v(lp) - v(ln)))
let b_rest = imag(0.5 / (v(lp) - v(ln)))
let g_coil = real((i(vcoiln) - i(vcoilp)) / 2)
let b_coil = imag((i(vcoiln) - i(vcoilp)) / 2)
wrdata {name} g_rest b_rest g_coil b_coil
"""

# NOISE
# The tank is held at phases of the cycle by DC sources, and the noise current into them is read
# through a noiseless CCVS. The frequency-noise output (a B source, to keep the node vtune apart
# from the parameter of the same name) weights the varactor's control nodes by
# their tuning gains, so its density is in Hz^2/Hz. The tail is held through a resistor that
# is open until the tail's own noise is read.
NOISE = """\
vdp lp 0 dc {cm} ac 0.5
vdn ln 0 dc {cm} ac -0.5
hcore ncore 0 poly(2) vdp vdn 0 -0.5 0.5
bfm nfm 0 v={k_gate}*v(xdut.xvar.gp) + {k_gate}*v(xdut.xvar.gn) + {k_well}*v(xdut.vwell) + {k_tune}*v(vtune)
vhold hold 0 dc 0
rhold hold xdut.tail 1e12
htail ntail 0 vhold 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
{phases}
alter vdp dc = {cm}
alter vdn dc = {cm}
noise v(nfm) vdp {offsets} 1
setplot {fm_plot}
wrdata fm.txt all
setplot const
{tail}
.endc
.end
"""

PHASE = """\
alter vdp dc = {vp}
alter vdn dc = {vn}
noise v(ncore) vdp lin 2 {f0} {f1} 1
setplot {plot}
wrdata {name} all
setplot const
"""

TAIL = """\
op
let tail_level = v(xdut.tail)
alter vhold dc = tail_level
alter rhold resistance = 1e-3
noise v(ntail) vdp dec 10 1e3 1e8 1
setplot {plot}
wrdata tail.txt all
"""


class BenchError(Exception):
    """A simulation or measurement of the model bench that gave no usable result."""


@dataclass
class Point:
    code: int
    vtune: float
    label: str = ""
    frequency: float = math.nan
    amplitude: float = math.nan
    common_mode: float = math.nan
    gate_bias: float = math.nan
    well_bias: float = math.nan
    passes: int = 0
    pass_ns: float = math.nan
    bias_errors: list = field(default_factory=list)
    ics: dict = field(default_factory=dict)
    harmonics: dict = field(default_factory=dict)
    kicks: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)


def head(env, what, code, vtune, enabled):
    return HEAD.format(what=what, header=env["header"], netlist=env["netlist"], root=env["root"],
                       vtune=f"{vtune:.4f}", en_low="{vdd}" if enabled else "0", t_en="0" if enabled else "1",
                       **bits(code))


def run(env, name, text, analysis):
    folder = env["folder"] / name
    prepare(folder)
    (folder / "run.sp").write_text(text)
    with env["slots"]:
        run_ngspice(folder, "run.sp", folder / "run.log", analysis=analysis)
    return folder


def pool_map(env, function, items):
    """Map over threads; env["slots"] bounds the ngspice processes that run at once."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(len(items), 1)) as pool:
        return list(pool.map(function, items))


# TRANSIENTS
WAVES = ["v(lp)", "v(ln)", "v(xdut.xvar.gp)", "v(xdut.xvar.gn)", "v(xdut.vgate)", "v(xdut.vwell)", CORE_CURRENT]


def transient_deck(env, point, stop, injection, step=STEP_PS):
    ics = "\n".join(f".ic v({node})={value:.6f}" for node, value in point.ics.items())
    return head(env, f"transient, code {point.code}, vtune {point.vtune:.3f} V, pass {point.passes}",
                point.code, point.vtune, True) + TRANSIENT.format(ics=ics, step=step, stop=stop, save_from=SAVE_FROM_NS,
                                                                  nodes=" ".join(WAVES), injection=injection)


def kick_times(time, differential):
    """Times of the kicks, each at its phase of the reference run's own cycle."""
    return [isf.time_at_phase(time, differential, theta, (KICK_FROM_NS + index * KICK_SPACING_NS) * 1e-9)
            for index, theta in enumerate(KICK_PHASES)]


def transient(env, point, kicks=True):
    """Frequency, amplitude and common mode of a kicked run, with the varactor gates at their bias,
    and the impulse sensitivity of that state from its kicked twin."""
    name = f"tran_{point.label}_c{point.code:02d}_v{point.vtune:.3f}"
    length = PASS_NS if kicks else FREQUENCY_PASS_NS
    stop = length if point.ics else FIRST_PASS_NS
    while True:
        point.passes += 1
        text = transient_deck(env, point, stop, "", STEP_PS if stop == length else FIRST_STEP_PS)
        folder = run(env, f"{name}_p{point.passes}", text, "Accepted timepoints")
        wave = read_wrdata(folder / "wave.txt", WAVES)
        time = wave["time"]
        differential = wave["v(lp)"] - wave["v(ln)"]
        edges = measure.cycle_edges(time, differential, CYCLES if stop == length else FIRST_CYCLES)

        def mean(values):
            return measure.time_mean(time, values, edges[0], edges[-1])

        bias = mean(wave["v(xdut.vgate)"])
        errors = {gate: mean(wave[f"v({gate})"]) - bias for gate in ("xdut.xvar.gp", "xdut.xvar.gn")}
        point.bias_errors.append(max(abs(value) for value in errors.values()))
        point.gate_bias = bias
        if stop == length and point.bias_errors[-1] <= BIAS_TOLERANCE:
            swings = measure.cycle_swings(time, differential, CYCLES)
            if not measure.is_steady(swings):
                raise BenchError(f"{name}: swing not steady over the last {CYCLES} cycles")
            point.frequency = measure.frequency(time, differential, CYCLES)
            point.results["swing_vpp"] = swings.mean()
            point.amplitude, point.harmonics = harmonics(time, wave["v(lp)"], wave["v(ln)"], edges)
            point.common_mode = mean((wave["v(lp)"] + wave["v(ln)"]) / 2)
            point.well_bias = mean(wave["v(xdut.vwell)"])
            point.results["core_power_mw"] = 1e3 * env["vdd"] * mean(wave[CORE_CURRENT])
            point.pass_ns = stop
            if kicks:
                point.kicks = injection_response(env, point, f"{name}_p{point.passes}_kicked", time, differential)
            return point
        if point.passes >= MAX_PASSES:
            raise BenchError(f"{name}: varactor gates still {point.bias_errors[-1] * 1e3:.1f} mV off their bias "
                             f"after {point.passes} passes")
        for gate, error in errors.items():
            point.ics[gate] = point.ics.get(gate, bias) - error
        stop = length


def injection_response(env, point, name, time, differential):
    """Phase shift per injected charge at each kick, from a twin of the last pass with the kicks added.

    Both runs take the same steps until the first kick. Each kick is read as the growth of the
    shift since the window before it, at the twin's own phase, which earlier kicks have moved.
    """
    kicks = kick_times(time, differential)
    charge = KICK_SHARE * point.amplitude / ((2 * math.pi * point.frequency) ** 2 * COIL_ESTIMATE)
    text = transient_deck(env, point, PASS_NS, isf.pulse_source("iinj", "lp", "ln", kicks, charge, KICK_WIDTH))
    folder = run(env, name, text, "Accepted timepoints")
    wave = read_wrdata(folder / "wave.txt", ["v(lp)", "v(ln)"])
    twin_time, twin = wave["time"], wave["v(lp)"] - wave["v(ln)"]

    ends = [kick - KICK_WIDTH for kick in kicks[1:]] + [time[-1]]
    thetas, sensitivities, scatters = [], [], []
    before = 0.0
    for kick, end in zip(kicks, ends):
        shift, scatter = isf.phase_shift(time, differential, twin_time, twin, end - KICK_WINDOW_NS * 1e-9, end)
        thetas.append(isf.phase_at(time, differential, kick) + before)
        sensitivities.append((shift - before) / charge)
        scatters.append(scatter)
        before = shift
    last = KICK_PHASES.index(math.pi / 2)
    recovery = isf.amplitude_response(time, differential, twin_time, twin, kicks[last] + KICK_WIDTH, time[-1])
    return {"charge": charge, "thetas": thetas, "sensitivities": sensitivities, "scatter": max(scatters),
            "dfda": recovery.dfda, "tau": recovery.tau}


def tail_step(env, point, current):
    """Frequency and fundamental amplitude of the point's converged pass run again with a DC current
    added into the tail node, the free-running VCO's own response to its tail."""
    name = f"tran_{point.label}_c{point.code:02d}_v{point.vtune:.3f}_tail{current * 1e6:+.0f}u"
    text = transient_deck(env, point, point.pass_ns, f"itail vdd xdut.tail dc {current:.6e}")
    folder = run(env, name, text, "Accepted timepoints")
    wave = read_wrdata(folder / "wave.txt", ["v(lp)", "v(ln)"])
    time, differential = wave["time"], wave["v(lp)"] - wave["v(ln)"]
    if not measure.is_steady(measure.cycle_swings(time, differential, CYCLES)):
        raise BenchError(f"{name}: swing not steady over the last {CYCLES} cycles")
    edges = measure.cycle_edges(time, differential, CYCLES)
    amplitude = harmonics(time, wave["v(lp)"], wave["v(ln)"], edges)[0]
    return measure.frequency(time, differential, CYCLES), amplitude


def step_pair(env, point, step):
    """Frequency and amplitude gains of the free-running VCO for a tail current of plus and minus step."""
    up, down = pool_map(env, lambda current: tail_step(env, point, current), (step, -step))
    return model.step_gain(down[0], up[0], step), model.step_gain(down[1], up[1], step)


def pushing_check(env, points):
    """Error of the model's pushing gain against the free-running VCO's, from CHECK_STEP added into
    and taken from the tail node, at each point given."""
    gains = pool_map(env, lambda point: step_pair(env, point, CHECK_STEP)[0], points)
    for point, gain in zip(points, gains):
        point.results["k_push_free"] = gain
        point.results["push_error_pct"] = model.gain_error_pct(point.results["k_push"], point.results["k_push_free"])
    return max(abs(point.results["push_error_pct"]) for point in points)


# DRIVES
def drive(env, point, frequency, kind="base"):
    """Large-signal conductance and capacitance of everything but the coil, in the running state."""
    scale = 1 + AMPLITUDE_STEP if kind == "amplitude" else 1.0
    vtune = point.vtune + {"tune_up": TUNE_STEP, "tune_down": -TUNE_STEP}.get(kind, 0.0)
    ics = []
    if kind in ("gate", "well"):
        gate = point.gate_bias + (GATE_STEP if kind == "gate" else 0.0)
        ics += [f".ic v(xdut.xvar.gp)={gate:.6f}", f".ic v(xdut.xvar.gn)={gate:.6f}"]
    if kind == "well":
        ics.append(f".ic v(xdut.vwell)={point.well_bias + WELL_STEP:.6f}")
    stop = (SETTLE_CYCLES + DRIVE_CYCLES) / frequency
    name = f"drive_{point.label}_c{point.code:02d}_v{point.vtune:.3f}_{kind}_f{frequency / 1e6:.0f}"
    text = head(env, f"drive, code {point.code}, vtune {vtune:.3f} V, {kind}", point.code, vtune, True) + DRIVE.format(
        sources=drive_sources(point, frequency, scale), ics="\n".join(ics),
        stop=f"{stop:.6e}")
    folder = run(env, name, text, "Accepted timepoints")
    wave = read_wrdata(folder / "drive.txt", ["i(vdp)", "i(vdn)"])
    return admittance(wave["time"], (wave["i(vdn)"] - wave["i(vdp)"]) / 2, point.amplitude * scale, frequency)


def harmonics(time, lp, ln, edges):
    """Differential fundamental amplitude, and each node's harmonics as (peak, phase in degrees).

    Phases are those of sin(n w t + phase) with t counted from the positive-going zero of the
    differential fundamental, so a drive built from them has that fundamental at A sin(w t).
    """
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    grid = np.linspace(edges[0], edges[-1], 20001)
    span = grid[-1] - grid[0]
    omega = 2 * math.pi * frequency
    coefficients = {}
    for name, wave in (("lp", lp), ("ln", ln)):
        sampled = np.interp(grid, time, wave)
        coefficients[name] = [2 / span * np.trapezoid(sampled * np.exp(-1j * n * omega * (grid - grid[0])), grid)
                              for n in range(1, HARMONICS + 1)]
    fundamental = coefficients["lp"][0] - coefficients["ln"][0]
    shift = np.angle(fundamental) + math.pi / 2
    result = {name: [(abs(value), math.degrees(np.angle(value) - n * shift + math.pi / 2))
                     for n, value in enumerate(values, start=1)] for name, values in coefficients.items()}
    return abs(fundamental), result


def drive_sources(point, frequency, scale=1.0):
    lines = []
    for node in ("lp", "ln"):
        side = "dp" if node == "lp" else "dn"
        nets = [node] + [f"{side}{n}" for n in range(1, HARMONICS + 1)]
        for n, (peak, phase) in enumerate(point.harmonics[node], start=1):
            name = f"v{side}" if n == 1 else f"v{side}{n}"
            lines.append(f"{name} {nets[n - 1]} {nets[n]} sin(0 {peak * scale:.6f} {n * frequency:.6e} 0 0 {phase:.3f})")
        lines.append(f"v{side}cm {nets[-1]} 0 dc {point.common_mode:.6f}")
    return "\n".join(lines)


def admittance(time, current, amplitude, frequency):
    """(G, C) of a differential current against the drive A sin(wt), over the measured cycles."""
    period = 1 / frequency
    start, stop = SETTLE_CYCLES * period, (SETTLE_CYCLES + DRIVE_CYCLES) * period
    if time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise BenchError("drive run shorter than its measured cycles")
    grid = np.linspace(start, min(stop, time[-1]), 2001)
    sampled = np.interp(grid, time, current)
    omega = 2 * math.pi * frequency
    span = grid[-1] - grid[0]
    in_phase = 2 / span * np.trapezoid(sampled * np.sin(omega * grid), grid)
    quadrature = 2 / span * np.trapezoid(sampled * np.cos(omega * grid), grid)
    return in_phase / amplitude, quadrature / (omega * amplitude)


# TANK LOSS
def loss_tables(env, codes, vtunes):
    """Core-off conductance of the tank without its coil, and the coil's admittance, by AC analysis."""
    def deck(group):
        steps = []
        for code in group:
            for vtune in vtunes:
                levels = {f"b{k}": env["vdd"] * bit for k, bit in enumerate(bits(code).values())}
                steps.append(LOSS_STEP.format(name=f"loss_c{code:02d}_v{vtune:.3f}.txt", vtune=vtune, points=AC_SPAN[2],
                                              start=AC_SPAN[0], stop=AC_SPAN[1], **levels))
        text = head(env, f"tank loss with the core off, codes {group[0]} to {group[-1]}", 0, vtunes[0], False)
        return run(env, f"loss_{group[0]:02d}", text + LOSS.format(steps="".join(steps)), "")

    groups = [list(codes)[index::4] for index in range(4)]
    folders = pool_map(env, deck, [group for group in groups if group])
    tables = {}
    for folder in folders:
        for path in sorted(folder.glob("loss_c*_v*.txt")):
            match = re.match(r"loss_c(\d+)_v([\d.]+)\.txt", path.name)
            wave = noise_columns(path)
            tables[(int(match.group(1)), float(match.group(2)))] = wave
    missing = [(code, vtune) for code in codes for vtune in vtunes if (code, round(vtune, 3)) not in tables]
    if missing:
        raise BenchError(f"tank-loss analysis wrote no table for {missing[0]}")
    return tables


def loss_at(tables, code, vtune, frequency):
    """Core-off tank conductance (coil included) at a frequency, interpolated in vtune."""
    levels = sorted(v for c, v in tables if c == code)
    values = [np.interp(frequency, tables[(code, v)]["frequency"], tables[(code, v)]["g_rest"] + tables[(code, v)]["g_coil"])
              for v in levels]
    return float(np.interp(vtune, levels, values))


# NOISE
def noise_columns(path):
    """{name: array} of a wrdata file of an AC or noise analysis, the first column the frequency."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such simulation output")
    lines = path.read_text(errors="replace").split("\n")
    if len(lines) < 2 or not lines[0].split():
        raise BenchError(f"{path}: empty simulation output")
    names = lines[0].split()
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise BenchError(f"{path}: not a number in the simulation output") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: garbled simulation output")
    return {name: np.array(column) for name, column in zip(names, zip(*rows))}


def contributions(columns):
    """{(instance path, kind): density^2} per device, kind 'total' or 'flicker'."""
    result = defaultdict(float)
    for name, values in columns.items():
        match = (re.match(r"onoise\.m\.(.+)\.m[^.]*?(\.1overf)?$", name)
                 or re.match(r"onoise_r\.(.+)\.r(?:body|head)(_1overf)?$", name)
                 or re.match(r"onoise_(r[^.]+?)(_1overf)?$", name))
        if not match:
            continue
        if name.endswith(("_thermal",)) or re.search(r"\.(id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$", name):
            continue
        kind = "flicker" if match.group(2) else "total"
        result[(match.group(1), kind)] = result[(match.group(1), kind)] + values ** 2
    return result


def grouped(parts, prefixes, kind="total"):
    return sum(value for (path, what), value in parts.items() if what == kind and path.startswith(prefixes))


def poly_resistors_noisy(columns):
    bodies = {name: values for name, values in columns.items() if re.match(r"onoise_r\..+\.rbody$", name)}
    return bool(bodies) and all(np.all(values > 0) for values in bodies.values())


def spectrum_plot(index):
    """ngspice's plot of the density curves of the index-th noise analysis of a deck (from 0).

    Each analysis sweeps two or more frequencies, so it makes a density plot and then an
    integrated one, and the plots are numbered in that order.
    """
    return f"noise{2 * index + 1}"


def noise_run(env, point, f0, gains):
    phases = []
    for index, theta in enumerate(PHASES):
        half = point.amplitude * math.sin(theta) / 2
        phases.append(PHASE.format(vp=f"{point.common_mode + half:.6f}", vn=f"{point.common_mode - half:.6f}",
                                   f0=f"{f0:.6e}", f1=f"{f0 * 1.001:.6e}", name=f"phase{index}.txt",
                                   plot=spectrum_plot(index)))
    text = head(env, f"noise, code {point.code}, vtune {point.vtune:.3f} V", point.code, point.vtune, True) + NOISE.format(
        cm=f"{point.common_mode:.6f}", k_gate=f"{gains['gate'] / 2:.6e}", k_well=f"{gains['well']:.6e}",
        k_tune=f"{gains['tune']:.6e}", phases="".join(phases), offsets=RECORD_OFFSETS,
        fm_plot=spectrum_plot(len(PHASES)), tail=TAIL.format(plot=spectrum_plot(len(PHASES) + 1)))
    return run(env, f"noise_{point.label}_c{point.code:02d}_v{point.vtune:.3f}", text, "")


# ONE OPERATING POINT
def derivatives(env, point, f0, coil):
    """The drives around a point: capacitance and tuning gains of the model."""
    kinds = ("base", "tune_up", "tune_down", "gate", "well")
    values = dict(zip(kinds, pool_map(env, lambda kind: drive(env, point, f0, kind), kinds)))

    def frequency(capacitance):
        return model.resonance(coil["frequency"], coil["b_coil"], capacitance)

    base_g, base_c = values["base"]
    f_base = frequency(base_c)
    gains = {
        "tune": (frequency(values["tune_up"][1]) - frequency(values["tune_down"][1])) / (2 * TUNE_STEP),
        "gate": (frequency(values["gate"][1]) - f_base) / GATE_STEP,
        "well": (frequency(values["well"][1]) - f_base) / WELL_STEP,
    }

    return base_g, base_c, f_base, gains


def first_frequency(env, point, tables, coil):
    """The model's frequency from a drive at the core-off resonance.

    It places the drives that the figures use, because the large-signal capacitance moves a
    little with frequency.
    """
    first = drive(env, point, core_off_frequency(tables, coil, point), "first")[1]
    return model.resonance(coil["frequency"], coil["b_coil"], first)


def centre_frequency(env, point, tables, coil):
    """The model's frequency alone, from the same two drives that evaluate() starts with."""
    capacitance = drive(env, point, first_frequency(env, point, tables, coil))[1]
    point.results.update(f0=model.resonance(coil["frequency"], coil["b_coil"], capacitance), capacitance=capacitance)


def evaluate(env, point, tables, coil):
    """Frequency and phase-noise parameters of the model at one transient-measured point."""
    f_first = first_frequency(env, point, tables, coil)
    base_g, capacitance, f0, gains = derivatives(env, point, f_first, coil)
    conductance = loss_at(tables, point.code, point.vtune, f0)
    q = model.loaded_q(f0, capacitance, coil["frequency"], coil["b_coil"], conductance)
    folder = noise_run(env, point, f0, gains)
    k_push, da_di = step_pair(env, point, TAIL_STEP)

    densities = []
    for index in range(len(PHASES)):
        columns = noise_columns(folder / f"phase{index}.txt")
        if index == 0 and not poly_resistors_noisy(columns):
            raise BenchError(f"{folder}: the poly resistors show no noise in .noise")
        parts = contributions(columns)
        densities.append(float(grouped(parts, ("xdut.xcore", "xdut.xtail", "xdut.xfoot"))[0]))
    ideal = model.noise_factor(model.cycle_average(densities, PHASES), conductance, env["temp"])

    # The injected kicks give dphi / dq; q_max = C A with the tank's energy-storing C of the
    # Leeson term (Q G / omega0) puts the sensitivity in units of the ideal tank's cos(theta).
    scale = q * conductance / (2 * math.pi * f0) * point.amplitude
    coefficients = isf.fit(point.kicks["thetas"], np.array(point.kicks["sensitivities"]) * scale, KICK_HARMONICS)
    factor = weighted_factor(densities, conductance, env["temp"], coefficients)

    fm = noise_columns(folder / "fm.txt")
    fm_parts = contributions(fm)
    own = grouped(fm_parts, ("xdut.",))
    source = grouped(fm_parts, ("rtune_bench",))
    if np.isscalar(own) or np.any(own <= 0):
        raise BenchError(f"{folder}: the varactor bias network shows no frequency noise")
    point.results.update(
        f0=f0, capacitance=capacitance, conductance=conductance, q=q, rp=1 / conductance, factor=factor,
        factor_ideal=ideal, isf=coefficients, densities=densities, isf_scale=scale, dfda=point.kicks["dfda"], amplitude_tau=point.kicks["tau"],
        kick_scatter=point.kicks["scatter"] / point.kicks["charge"] * scale,
        balance=base_g + float(np.interp(f0, coil["frequency"], coil["g_coil"])),
        k_tune=gains["tune"], k_gate=gains["gate"], k_well=gains["well"],
        k_push=k_push, da_di=da_di,
        tail=tail_noise(folder),
        fm_offsets=fm["frequency"], fm_density=own, tuning_source_density=source)
    return folder


def weighted_factor(densities, conductance, temperature, coefficients):
    """Noise factor of the core's densities at PHASES, weighted by a fitted impulse sensitivity."""
    def sensitivity(theta):
        return isf.gamma(coefficients, theta)

    active = model.cycle_average(densities, PHASES, sensitivity)
    return model.noise_factor(active, conductance, temperature, np.mean(model.cycle_weights(PHASES, sensitivity)))


def tail_noise(folder):
    columns = noise_columns(folder / "tail.txt")
    parts = contributions(columns)
    total = grouped(parts, ("xdut.xtail",))
    flicker = grouped(parts, ("xdut.xtail",), "flicker")
    if np.all(total <= 0):
        raise BenchError(f"{folder}: the tail shows no noise")
    return columns["frequency"], total, flicker


def phase_noise(point, offsets, temperature):
    """Each term and the total (dBc/Hz) of the model at the given offsets, with the point's own tail noise."""
    results = point.results
    frequencies, current, flicker = results["tail"]
    corner = model.flicker_corner(frequencies, flicker, current - flicker)
    rows = []
    for offset in np.atleast_1d(offsets):
        leeson = model.leeson(offset, results["f0"], results["q"], point.amplitude, results["rp"],
                              results["factor"], temperature, corner)
        bias = model.frequency_modulation(offset, float(np.interp(np.log10(offset), np.log10(results["fm_offsets"]),
                                                                   results["fm_density"])))
        push = model.pushing(offset, results["k_push"], float(np.interp(np.log10(offset), np.log10(frequencies),
                                                                         current)))
        source = model.frequency_modulation(offset, float(np.interp(np.log10(offset), np.log10(results["fm_offsets"]),
                                                                     results["tuning_source_density"])))
        rows.append({"offset": offset, "leeson": model.dbc(leeson), "bias_fm": model.dbc(bias),
                     "pushing": model.dbc(push), "total": model.dbc(leeson, bias, push),
                     "tuning_source": model.dbc(source), "with_source": model.dbc(leeson, bias, push, source)})
    return corner, rows



def core_off_frequency(tables, coil, point):
    """Resonance of the coil with the capacitance that AC analysis reads with the core off."""
    levels = sorted(v for c, v in tables if c == point.code)
    nearest = min(levels, key=lambda level: abs(level - point.vtune))
    table = tables[(point.code, nearest)]
    omega = 2 * math.pi * table["frequency"]
    capacitance = float(np.interp(2.5e9, table["frequency"], table["b_rest"] / omega))
    return model.resonance(coil["frequency"], coil["b_coil"], capacitance)


def tuned_point(env, centre, target, label, tables, coil, ends):
    """The point of one band that the model tunes to the target frequency.

    Its transient starts from the band centre's corrected varactor gate voltages.
    """
    code = centre.code
    grid = []
    for vtune in GRID:
        if (code, vtune) in ends:
            grid.append(ends[(code, vtune)])
        else:
            grid.append(Point(code, vtune, "grid", amplitude=centre.amplitude, common_mode=centre.common_mode,
                              gate_bias=centre.gate_bias, well_bias=centre.well_bias, harmonics=centre.harmonics))
    todo = [point for point in grid if "f0" not in point.results]
    capacitances = pool_map(env, lambda point: drive(env, point, target)[1], todo)
    for point, capacitance in zip(todo, capacitances):
        point.results["f0"] = model.resonance(coil["frequency"], coil["b_coil"], capacitance)
    vtune = model.tuning_point([point.vtune for point in grid], [point.results["f0"] for point in grid], target)
    if vtune is None:
        raise BenchError(f"code {code} does not reach {target / 1e9:.1f} GHz on its tuning grid")
    point = transient(env, Point(code, round(vtune, 3), label, ics=dict(centre.ics)))
    evaluate(env, point, tables, coil)
    return point


def figures(env, centre, reached, push_error):
    """The model's figures, the tables behind them, and the records of phase noise against offset.

    Centre points that were given their frequency alone (every corner but the typical one) count
    for the frequency error only.
    """
    temperature = env["temp"]
    folder = env["folder"]
    figures = {}
    rows = centre + [point for points in reached.values() for point in points]
    noisy = [point for point in rows if "factor" in point.results]
    for point in noisy:
        corner, records = phase_noise(point, point.results["fm_offsets"], temperature)
        at_offset = phase_noise(point, [OFFSET], temperature)[1][0]
        frequencies, current, _ = point.results["tail"]
        point.results["tail_noise"] = math.sqrt(float(np.interp(math.log10(OFFSET), np.log10(frequencies), current)))
        point.results.update(flicker_corner=corner, records=records, **{f"pn_{key}": value
                                                                        for key, value in at_offset.items()})

    errors = [model.frequency_error_pct(point.results["f0"], point.frequency) for point in centre]
    figures["f_error_max_pct"] = max(abs(error) for error in errors)
    if all(point in noisy for point in centre):
        figures["pn_spread_db"] = model.spread(point.results["pn_total"] for point in centre)
        figures["pn_spread_with_tuning_source_db"] = model.spread(point.results["pn_with_source"]
                                                                  for point in centre)
    for label, target in TARGETS:
        worst = max(reached[label], key=lambda point: point.results["pn_total"])
        figures[f"pn_{label}_dbc"] = model.worst(point.results["pn_total"] for point in reached[label])
        figures[f"fom_{label}_db"] = model.figure_of_merit(worst.results["pn_total"], target, OFFSET,
                                                           worst.results["core_power_mw"])
    figures["flicker_corner_khz"] = max(point.results["flicker_corner"] for point in noisy) / 1e3
    figures["push_error_pct"] = push_error

    with open(folder / "model_table.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["point", "code", "vtune_v", "f_model_ghz", "f_transient_ghz", "error_pct", "amplitude_v",
                         "common_mode_v", "c_large_ff", "rp_ohm", "q", "noise_factor", "flicker_corner_khz",
                         "k_tune_mhz_per_v", "k_push_mhz_per_ma", "k_push_free_mhz_per_ma", "push_error_pct",
                         "amplitude_per_ma_v", "tail_noise_pa_rthz", "core_power_mw", "pn_leeson_dbc",
                         "pn_bias_fm_dbc", "pn_pushing_dbc", "pn_total_dbc", "pn_tuning_source_dbc", "pn_with_source_dbc",
                         "swing_vpp", "balance_ms", "transient_passes", "noise_factor_ideal_tank", "isf_c1", "isf_s1",
                         "isf_c3", "isf_s3", "dfda_mhz_per_v", "amplitude_tau_ns", "kick_scatter"])
        writer.writerows(table_row(point) for point in rows)

    with open(folder / "pn_offsets.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["point", "code", "vtune_v", "f_model_ghz", "offset_hz", "leeson_dbc", "bias_fm_dbc",
                         "pushing_dbc", "total_dbc", "tuning_source_dbc", "with_source_dbc"])
        for point in noisy:
            for record in point.results["records"]:
                writer.writerow([point.label, point.code, f"{point.vtune:.3f}", f"{point.results['f0'] / 1e9:.5f}",
                                 f"{record['offset']:.4g}", f"{record['leeson']:.2f}", f"{record['bias_fm']:.2f}",
                                 f"{record['pushing']:.2f}", f"{record['total']:.2f}",
                                 f"{record['tuning_source']:.2f}", f"{record['with_source']:.2f}"])
    return figures


def table_row(point):
    """One line of the model table; a point given its frequency alone leaves the noise columns blank."""
    r = point.results

    def value(key, scale=1.0, digits=3, form="f"):
        return f"{r[key] * scale:.{digits}{form}}" if key in r else ""

    isf_terms = [f"{r['isf'][key]:.4f}" if "isf" in r else "" for key in ("c1", "s1", "c3", "s3")]
    return [point.label, point.code, f"{point.vtune:.3f}", value("f0", 1e-9, 5), f"{point.frequency / 1e9:.5f}",
            f"{model.frequency_error_pct(r['f0'], point.frequency):.3f}", f"{point.amplitude:.4f}",
            f"{point.common_mode:.4f}", value("capacitance", 1e15, 1), value("rp", digits=1), value("q", digits=2),
            value("factor"), value("flicker_corner", 1e-3, 1), value("k_tune", 1e-6, 1), value("k_push", 1e-9),
            value("k_push_free", 1e-9), value("push_error_pct", digits=2), value("da_di", 1e-3, 4),
            value("tail_noise", 1e12, 2), value("core_power_mw"), value("pn_leeson", digits=2), value("pn_bias_fm", digits=2),
            value("pn_pushing", digits=2), value("pn_total", digits=2), value("pn_tuning_source", digits=2),
            value("pn_with_source", digits=2), value("swing_vpp", digits=4), value("balance", 1e3), point.passes,
            value("factor_ideal"), *isf_terms, value("dfda", 1e-6, 2), value("amplitude_tau", 1e9),
            value("kick_scatter", digits=2, form="e")]


def main():
    env = bench_env()
    env["temp"] = float(os.environ["SIGNOFF_TEMP"])
    env["slots"] = threading.BoundedSemaphore(int(os.environ.get("SAKLO_JOBS", os.cpu_count() or 1)))

    # Flatness is read at the typical corner alone, so the noise of all 16 band centres is needed
    # there; elsewhere each centre gives its frequency for the agreement row. make pn-records asks
    # for every corner in full.
    full = os.environ["SIGNOFF_CORNER"] == TYPICAL or os.environ.get("SAKLO_MODEL_FULL") == "1"

    # TANK LOSS AND BAND CENTRES
    tables = loss_tables(env, CODES, sorted(set(GRID) | {CENTRE}))
    coil = tables[(0, CENTRE)]
    centre = pool_map(env, lambda code: transient(env, Point(code, CENTRE, "centre"), kicks=full), CODES)
    if full:
        pool_map(env, lambda point: evaluate(env, point, tables, coil), centre)
    else:
        pool_map(env, lambda point: centre_frequency(env, point, tables, coil), centre)

    # BAND ENDS
    ends = {}
    for point in centre:
        for vtune in (GRID[0], GRID[-1]):
            ends[(point.code, vtune)] = Point(point.code, vtune, "grid", amplitude=point.amplitude,
                                              common_mode=point.common_mode, gate_bias=point.gate_bias,
                                              well_bias=point.well_bias, harmonics=point.harmonics)
    capacitances = pool_map(env, lambda end: drive(env, end, centre[end.code].results["f0"])[1], ends.values())
    for end, capacitance in zip(ends.values(), capacitances):
        end.results["f0"] = model.resonance(coil["frequency"], coil["b_coil"], capacitance)

    # POINTS AT 2.1 AND 2.8 GHZ
    jobs = []
    for label, target in TARGETS:
        codes = [code for code in CODES
                 if ends[(code, GRID[-1])].results["f0"] <= target <= ends[(code, GRID[0])].results["f0"]]
        if not codes:
            raise BenchError(f"no band of the model reaches {target / 1e9:.1f} GHz from {GRID[0]} to {GRID[-1]} V")
        jobs += [(label, target, code) for code in codes]
    points = pool_map(env, lambda job: tuned_point(env, centre[job[2]], job[1], job[0], tables, coil, ends), jobs)
    reached = {label: [point for job, point in zip(jobs, points) if job[0] == label] for label, _ in TARGETS}

    # PUSHING AGAINST THE FREE-RUNNING VCO
    # Code 0 at 0.9 V, where its noise is modelled, and every 2.8 GHz point, where the top band's
    # pushing is largest
    checked = [point for point in centre if point.code == 0 and "factor" in point.results] + reached["2g8"]
    push_error = pushing_check(env, checked)

    results = figures(env, centre, reached, push_error)
    print("phase noise below is an estimate of the Leeson-Scherer model with extracted parameters")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
