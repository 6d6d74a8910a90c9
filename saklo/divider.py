import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from saklo import division, measure
from saklo.measure import MeasurementError
from saklo.netlist import read_subcircuits, transistors
from saklo.runner import SimulationError, bench_env, prepare, run_ngspice
from saklo.waveform import read_wrdata

NEEDED_GHZ = (1.9, 2.2, 2.5, 2.8, 3.2)
ABOVE_GHZ = (3.6, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 8.0)
POWER_GHZ = 2.8
QUADRATURE_GHZ = (2.1, 2.45, 2.8)

# Differential tank swing in Vpp: the smallest the specification allows for the sensitivity sweep,
# and the typical running swing of the bands near each quadrature frequency (sweep table at tt)
SWING_MIN = 1.0
TANK_SWING = {2.1: 2.3, 2.45: 2.8, 2.8: 3.1}

COMMON_MODE = 0.85
SOURCE_OHMS = 150  # per side, about half the tank's parallel loss
SETTLE_CYCLES = 12
MEASURE_CYCLES = 16
STEPS_PER_CYCLE = 40
QUADRATURE_STEPS = 100

PORTS = ["ckp", "ckn", "ip", "in", "qp", "qn", "off", "vdd_div", "0"]

# The buffer's port line will gain power-down pins, so its instance is written here alone.
BUFFER = "xbuffer lp ln ckp ckn vdd 0 vco_buffer"

DECK = """\
* SAKLO divider driven through the buffer, {label}
.include {header}
.include {netlist}
.include {root}/benches/divider_load.spice

* SUPPLIES
* The bench loads have a supply of their own, so vdivider carries the divider and prescaler alone.
vsupply vdd 0 {{vdd}}
vdivider vdd_div 0 {{vdd_div}}
vload vdd_load 0 {{vdd_div}}

* TANK DRIVE
vlp lp_source 0 sin({common} {amplitude} {frequency})
vln ln_source 0 sin({common} -{amplitude} {frequency})
rlp lp_source lp {ohms}
rln ln_source ln {ohms}

* POWER-DOWN HELD LOW
voff off_source 0 0
roff off_source off 1k

* DEVICE UNDER TEST
{buffer}
xdiv ckp ckn ip in qp qn off vdd_div 0 vco_qdiv

* LOADS
* one prescaler input stage stands for the prescaler on ip
xprescaler ip prescaler vdd_div 0 vco_clkin
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save {saves}
{runs}
.endc
.end
"""

RUN = """\
alter @vlp[sin] = [ {common} {amplitude} {frequency} ]
alter @vln[sin] = [ {common} -{amplitude} {frequency} ]
tran {step} {stop} {start} {step}
wrdata {wave} {waves}
wrdata {levels} {nets}
rusage all
destroy all
"""

WAVES = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(ckp)", "v(ckn)", "i(vdivider)"]


@dataclass
class Point:
    ghz: float
    swing: float
    steps: int = STEPS_PER_CYCLE
    divides: bool = False
    faults: list = field(default_factory=list)
    power_mw: float = float("nan")
    device_v: float = float("nan")
    device: str = ""
    quadrature_deg: float = float("nan")
    duty_pct: float = float("nan")
    duty_output: str = ""
    clock: tuple = (float("nan"), float("nan"))
    points: int = 0

    @property
    def name(self):
        return f"{self.ghz:.2f}".replace(".", "g")

    @property
    def frequency(self):
        return self.ghz * 1e9

    @property
    def start(self):
        return SETTLE_CYCLES / self.frequency

    @property
    def stop(self):
        return (SETTLE_CYCLES + MEASURE_CYCLES) / self.frequency

    @property
    def end(self):
        return (SETTLE_CYCLES + MEASURE_CYCLES + 0.5) / self.frequency


def device_list(netlist):
    subcircuits = read_subcircuits([netlist])
    return list(transistors(subcircuits, "vco_qdiv", "xdiv", PORTS))


def write_deck(folder, label, points, env, nets):
    runs = []
    for point in points:
        step = 1 / point.frequency / point.steps
        runs.append(RUN.format(common=COMMON_MODE, amplitude=point.swing / 4, frequency=f"{point.frequency:.6g}",
                               step=f"{step:.4g}", stop=f"{point.end:.6g}", start=f"{point.start * 0.75:.6g}",
                               wave=f"wave_{point.name}.txt", levels=f"levels_{point.name}.txt",
                               waves=" ".join(WAVES), nets=" ".join(f"v({net})" for net in nets)))
    first = points[0]
    saves = list(dict.fromkeys(WAVES + [f"v({net})" for net in nets]))
    deck = DECK.format(label=label, header=env["header"], netlist=env["netlist"], root=env["root"],
                       common=COMMON_MODE, amplitude=first.swing / 4, frequency=f"{first.frequency:.6g}",
                       ohms=SOURCE_OHMS, buffer=BUFFER, saves=" ".join(saves), runs="\n".join(runs))
    (folder / "run.sp").write_text(deck)


def simulate(folder, label, points, env, nets):
    prepare(folder)
    for point in points:
        for kind in ("wave", "levels"):
            (folder / f"{kind}_{point.name}.txt").unlink(missing_ok=True)
    write_deck(folder, label, points, env, nets)
    text = run_ngspice(folder, "run.sp", folder / "run.log")
    for point, count in zip(points, transient_points(text, len(points))):
        point.points = count


def transient_points(text, transients):
    """Accepted time points of each transient in a log, from the running totals that rusage prints."""
    totals = [int(value) for value in re.findall(r"Accepted timepoints\s*=\s*(\d+)", text)]
    if len(totals) != transients:
        raise SimulationError(f"{len(totals)} transients reported where {transients} were run")
    counts = [later - earlier for earlier, later in zip([0] + totals[:-1], totals)]
    if any(count <= 0 for count in counts):
        raise SimulationError(f"accepted time points do not add up: {totals}")
    return counts


def evaluate(folder, point, vdd, devices, quadrature=False):
    wave = read_wrdata(folder / f"wave_{point.name}.txt", WAVES)
    time = wave["time"]
    outputs = {name: wave[f"v({name})"] for name in division.OUTPUTS}
    inside = (time >= point.start) & (time <= point.stop)
    clocks = np.concatenate([wave["v(ckp)"][inside], wave["v(ckn)"][inside]])
    point.clock = (float(clocks.min()), float(clocks.max()))
    point.faults = division.division_faults(time, outputs, point.frequency, vdd, point.start, MEASURE_CYCLES)
    point.divides = not point.faults
    if not point.divides:
        return point

    point.power_mw = -1e3 * vdd * measure.time_mean(time, wave["i(vdivider)"], point.start, point.stop)
    levels = read_wrdata(folder / f"levels_{point.name}.txt")
    point.device_v, point.device = division.device_voltage(levels, devices, point.start, point.stop)
    if quadrature:
        point.quadrature_deg = division.quadrature_error(time, outputs, point.frequency, vdd, point.start,
                                                         MEASURE_CYCLES)
        point.duty_pct, point.duty_output = division.duty_error(time, outputs, point.frequency, vdd, point.start,
                                                                MEASURE_CYCLES)
    return point


def run_group(env, devices, nets, label, points, quadrature=False):
    folder = env["folder"] / f"run_{label}"
    simulate(folder, label, points, env, nets)
    return [evaluate(folder, point, env["vdd_div"], devices, quadrature) for point in points]


def split(points, jobs):
    groups = [points[k::jobs] for k in range(jobs)]
    return [group for group in groups if group]


def sensitivity(env, devices, nets, jobs):
    needed = [Point(ghz, SWING_MIN) for ghz in NEEDED_GHZ]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        groups = split(needed, jobs)
        done = [point for result in pool.map(lambda item: run_group(env, devices, nets, f"needed{item[0]}", item[1]),
                                             enumerate(groups)) for point in result]

    above = [Point(ghz, SWING_MIN) for ghz in ABOVE_GHZ]
    if all(point.divides for point in done):
        for first in range(0, len(above), jobs):
            batch = above[first:first + jobs]
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                results = list(pool.map(lambda point: run_group(env, devices, nets, point.name, [point])[0], batch))
            done.extend(results)
            if not all(point.divides for point in results):
                break
    return sorted(done, key=lambda point: point.ghz)


def report(points):
    for point in points:
        state = "divides" if point.divides else "; ".join(point.faults)
        print(f"# {point.ghz:.2f} GHz, {point.swing:.1f} Vpp, clocks {point.clock[0]:.3f} to {point.clock[1]:.3f} V, "
              f"{point.points} points: {state}")


def divider_bench(env, devices, nets, jobs):
    points = sensitivity(env, devices, nets, jobs)
    report(points)
    results = {point.ghz: point.divides for point in points}
    passing, top = division.toggle_range(results, NEEDED_GHZ)
    needed = [point for point in points if point.ghz in NEEDED_GHZ]
    print(f"toggle_points = {passing}")
    print(f"toggle_needed = {len(NEEDED_GHZ)}")
    print(f"f_toggle_max_ghz = {top:.4g}")
    if top == ABOVE_GHZ[-1]:
        print(f"# the divider still divides at {top} GHz, the highest point tried")
    working = [point for point in needed if point.divides]
    if working:
        worst = max(working, key=lambda point: point.device_v)
        print(f"# largest device voltage on {worst.device} at {worst.ghz} GHz")
        print(f"device_v_max = {worst.device_v:.5g}")
    power = [point for point in needed if point.ghz == POWER_GHZ and point.divides]
    if power:
        print(f"power_mw = {power[0].power_mw:.5g}")
    print(f"points = {sum(point.points for point in points)}")
    return 0


def quadrature_bench(env, devices, nets):
    points = [Point(ghz, TANK_SWING[ghz], steps=QUADRATURE_STEPS) for ghz in QUADRATURE_GHZ]
    run_group(env, devices, nets, "quadrature", points, quadrature=True)
    report(points)
    print(f"points = {sum(point.points for point in points)}")
    failed = [point for point in points if not point.divides]
    if failed:
        print(f"quadrature not measured: the divider does not divide at "
              f"{', '.join(f'{point.ghz} GHz' for point in failed)}", file=sys.stderr)
        return 1
    for point in points:
        print(f"# {point.ghz:.2f} GHz: quadrature error {point.quadrature_deg:.3f} deg, "
              f"duty error {point.duty_pct:.3f}% on {point.duty_output}")
    print(f"quadrature_error_deg = {max(point.quadrature_deg for point in points):.4g}")
    print(f"duty_error_pct = {max(point.duty_pct for point in points):.4g}")
    return 0


def main(argv):
    if len(argv) != 1 or argv[0] not in ("divider", "quadrature"):
        print("usage: python3 -m saklo.divider divider|quadrature", file=sys.stderr)
        return 2
    env = bench_env()
    if "SIGNOFF_VDD_DIV" not in os.environ:
        raise ValueError("SIGNOFF_VDD_DIV is not set; the corners must give the divider's supply")
    env["vdd_div"] = float(os.environ["SIGNOFF_VDD_DIV"])
    jobs = max(1, int(os.environ.get("SAKLO_JOBS", os.cpu_count() or 1)))
    devices = device_list(env["netlist"])
    nets = sorted({net for _, _, pins in devices for net in pins if net != "0"})
    if argv[0] == "divider":
        return divider_bench(env, devices, nets, jobs)
    return quadrature_bench(env, devices, nets)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
