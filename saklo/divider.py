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
ABOVE_GHZ = (3.6, 4.0, 4.5, 5.0, 5.5, 6.0)
TOP_GHZ = 3.2
POWER_GHZ = 2.8
QUADRATURE_GHZ = (2.1, 2.45, 2.8)

# Differential tank swings in Vpp. The sensitivity sweep runs 10% under the smallest swing the tank
# gives over every code, corner and crossing (1.45 Vpp). The search for the smallest swing that
# still divides at the top frequency walks this list from there, up to the top band's own swing at
# ss_cold (3.2 Vpp), because at ss_cold the buffer's clocks stop short of the rails above 2.5 GHz
# at 1.3 Vpp. The running swing is that of the bands near each frequency in the typical sweep table.
SWING_SENSITIVITY = 1.3
SWINGS_TOP = (0.8, 1.0, 1.3, 2.0, 3.0)
TANK_SWING = {2.1: 2.3, 2.45: 2.8, 2.8: 3.1}
RUNNING_GHZ = (2.1, 2.8)

COMMON_MODE = 0.85
SOURCE_OHMS = 150  # per side, about half the tank's parallel loss
SETTLE_CYCLES = 16
STEPS_PER_CYCLE = 40
PRESCALER_RATIO = 8

# fdiv is judged over two whole periods, and a window of three periods holds three of its rising
# edges wherever it starts.
DIVIDER_CYCLES = 3 * 2 * PRESCALER_RATIO
QUADRATURE_CYCLES = 16
QUADRATURE_STEPS = 100

QDIV_PORTS = ["ckp", "ckn", "ip", "in", "qp", "qn", "off", "vdd_div", "0"]
PRESCALER_PORTS = ["ip", "fdiv", "off", "vdd_div", "0"]

BUFFER = "xbuffer lp ln ckp ckn off on halt run vdd 0 vco_buffer"

DECK = """\
* SAKLO divider and prescaler driven through the buffer, {label}
.include {header}
.include {netlist}
.include {root}/benches/divider_load.spice
.include {root}/benches/fdiv_load.spice
.include {cells}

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
* on, halt and run at the running levels that vco_pd and vco_tail give, about 3% inside the supply
voff off_source 0 0
roff off_source off 1k
von on 0 {{0.967*vdd}}
vhalt halt 0 {{0.033*vdd}}
vrun run 0 {{0.967*vdd}}

* DEVICES UNDER TEST
{buffer}
xdiv ckp ckn ip in qp qn off vdd_div 0 vco_qdiv
xprescaler ip fdiv off vdd_div 0 vco_prescaler

* LOADS
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load
xloadfdiv fdiv vdd_load 0 fdiv_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
{runs}
.endc
.end
"""

# Each transient is followed by its own report and a reset, so every printed count of accepted
# time points belongs to one transient. The reset reloads the circuit, so the alters come after it.
RUN = """\
save {saves}
alter @vlp[sin] = [ {common} {amplitude} {frequency} ]
alter @vln[sin] = [ {common} -{amplitude} {frequency} ]
tran {step} {stop} {start} {step}
wrdata {wave} {waves}
wrdata {levels} {nets}
rusage accept
reset
"""

WAVES = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(fdiv)", "v(lp)", "v(ln)", "v(ckp)", "v(ckn)", "i(vdivider)"]


@dataclass
class Point:
    ghz: float
    swing: float
    steps: int = STEPS_PER_CYCLE
    cycles: int = DIVIDER_CYCLES
    prescaler: bool = True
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
        return f"{self.ghz:.2f}".replace(".", "g") + f"_{self.swing:.1f}".replace(".", "v")

    @property
    def frequency(self):
        return self.ghz * 1e9

    @property
    def start(self):
        return SETTLE_CYCLES / self.frequency

    @property
    def stop(self):
        return (SETTLE_CYCLES + self.cycles) / self.frequency

    @property
    def end(self):
        return (SETTLE_CYCLES + self.cycles + 0.5) / self.frequency


def device_list(netlist):
    """Every MOSFET of the divider and of the prescaler with its clock input, as instantiated."""
    subcircuits = read_subcircuits([netlist])
    return (list(transistors(subcircuits, "vco_qdiv", "xdiv", QDIV_PORTS))
            + list(transistors(subcircuits, "vco_prescaler", "xprescaler", PRESCALER_PORTS)))


def standard_cells():
    if "PDK_ROOT" not in os.environ:
        raise ValueError("PDK_ROOT is not set, so the kit's standard cells for the fdiv load cannot be reached")
    return f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def write_deck(folder, label, points, env, nets):
    saves = " ".join(dict.fromkeys(WAVES + [f"v({net})" for net in nets]))
    runs = []
    for point in points:
        step = 1 / point.frequency / point.steps
        runs.append(RUN.format(saves=saves, common=COMMON_MODE, amplitude=point.swing / 4,
                               frequency=f"{point.frequency:.6g}", step=f"{step:.4g}", stop=f"{point.end:.6g}",
                               start=f"{point.start * 0.75:.6g}", wave=f"wave_{point.name}.txt",
                               levels=f"levels_{point.name}.txt", waves=" ".join(WAVES),
                               nets=" ".join(f"v({net})" for net in nets)))
    first = points[0]
    deck = DECK.format(label=label, header=env["header"], netlist=env["netlist"], root=env["root"],
                       cells=standard_cells(), common=COMMON_MODE, amplitude=first.swing / 4,
                       frequency=f"{first.frequency:.6g}", ohms=SOURCE_OHMS, buffer=BUFFER, runs="\n".join(runs))
    (folder / "run.sp").write_text(deck)


def simulate(folder, label, points, env, nets):
    prepare(folder)
    for point in points:
        for kind in ("wave", "levels"):
            (folder / f"{kind}_{point.name}.txt").unlink(missing_ok=True)
    write_deck(folder, label, points, env, nets)
    text = run_ngspice(folder, "run.sp", folder / "run.log", analysis="Accepted timepoints")
    for point, count in zip(points, transient_points(text, len(points))):
        point.points = count


def transient_points(text, transients):
    """Accepted time points of each transient in a log, one report per transient."""
    counts = [int(value) for value in re.findall(r"Accepted timepoints\s*=\s*(\d+)", text)]
    if len(counts) != transients:
        raise SimulationError(f"{len(counts)} transients reported where {transients} were run")
    if any(count <= 0 for count in counts):
        raise SimulationError(f"a transient reports no accepted time points: {counts}")
    return counts


def evaluate(folder, point, vdd, devices, quadrature=False):
    wave = read_wrdata(folder / f"wave_{point.name}.txt", WAVES)
    time = wave["time"]
    outputs = {name: wave[f"v({name})"] for name in division.OUTPUTS}
    inside = (time >= point.start) & (time <= point.stop)
    clocks = np.concatenate([wave["v(ckp)"][inside], wave["v(ckn)"][inside]])
    point.clock = (float(clocks.min()), float(clocks.max()))
    point.faults = division.division_faults(time, outputs, point.frequency, vdd, point.start, point.cycles)
    if point.prescaler:
        point.faults += division.ratio_faults(time, wave["v(fdiv)"], outputs["ip"], point.frequency, vdd,
                                              point.start, point.cycles, PRESCALER_RATIO)
    point.divides = not point.faults
    if not point.divides:
        return point

    point.power_mw = -1e3 * vdd * measure.time_mean(time, wave["i(vdivider)"], point.start, point.stop)
    levels = read_wrdata(folder / f"levels_{point.name}.txt")
    point.device_v, point.device = division.device_voltage(levels, devices, point.start, point.stop)
    if quadrature:
        point.quadrature_deg = division.quadrature_error(time, outputs, point.frequency, vdd, point.start,
                                                         point.cycles)
        point.duty_pct, point.duty_output = division.duty_error(time, outputs, point.frequency, vdd, point.start,
                                                                point.cycles)
    return point


def run_group(env, devices, nets, label, points, quadrature=False):
    folder = env["folder"] / f"run_{label}"
    simulate(folder, label, points, env, nets)
    return [evaluate(folder, point, env["vdd_div"], devices, quadrature) for point in points]


def split(points, jobs):
    groups = [points[k::jobs] for k in range(jobs)]
    return [group for group in groups if group]


def run_parallel(env, devices, nets, label, points, jobs):
    groups = split(points, jobs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda item: run_group(env, devices, nets, f"{label}{item[0]}", item[1]),
                           enumerate(groups))
        return [point for group in results for point in group]


def sensitivity(env, devices, nets, jobs):
    """The needed points at the sensitivity swing and the running points at the tank swing, then
    higher frequencies while every point so far divides."""
    needed = [Point(ghz, SWING_SENSITIVITY) for ghz in NEEDED_GHZ]
    running = [Point(ghz, TANK_SWING[ghz]) for ghz in RUNNING_GHZ]
    run_parallel(env, devices, nets, "first", needed + running, jobs)

    above = []
    if all(point.divides for point in needed):
        for first in range(0, len(ABOVE_GHZ), jobs):
            batch = [Point(ghz, SWING_SENSITIVITY) for ghz in ABOVE_GHZ[first:first + jobs]]
            above.extend(run_parallel(env, devices, nets, f"above{first}", batch, jobs))
            if not all(point.divides for point in above):
                break
    return sorted(needed + above, key=lambda point: point.ghz), running


def swing_search(divides_at, swings, start):
    """Smallest swing of the list at which the chain divides, and the swings tried in order.

    From the start swing it walks down while the chain divides and up until it does; None when it
    divides at none of them. divides_at(swing) runs or looks up one point.
    """
    if start not in swings:
        raise MeasurementError(f"the search starts at {start} Vpp, which is not in {swings}")
    ordered = sorted(swings)
    index = ordered.index(start)
    tried = []
    if divides_at(start):
        tried.append(start)
        smallest = start
        for swing in reversed(ordered[:index]):
            tried.append(swing)
            if not divides_at(swing):
                break
            smallest = swing
        return smallest, tried
    tried.append(start)
    for swing in ordered[index + 1:]:
        tried.append(swing)
        if divides_at(swing):
            return swing, tried
    return None, tried


def top_swing(env, devices, nets, points):
    """Smallest swing of SWINGS_TOP at which the chain divides at TOP_GHZ; the points it ran."""
    known = {point.swing: point for point in points if point.ghz == TOP_GHZ}
    extra = []

    def divides_at(swing):
        if swing not in known:
            point = run_group(env, devices, nets, f"swing{swing:.1f}".replace(".", "v"), [Point(TOP_GHZ, swing)])[0]
            known[swing] = point
            extra.append(point)
        return known[swing].divides

    smallest, _ = swing_search(divides_at, SWINGS_TOP, SWING_SENSITIVITY)
    return smallest, extra


def report(points):
    for point in points:
        state = "divides" if point.divides else "; ".join(point.faults)
        print(f"# {point.ghz:.2f} GHz, {point.swing:.1f} Vpp, clocks {point.clock[0]:.3f} to {point.clock[1]:.3f} V, "
              f"{point.points} points: {state}")


def divider_bench(env, devices, nets, jobs):
    points, running = sensitivity(env, devices, nets, jobs)
    smallest, extra = top_swing(env, devices, nets, points)
    report(points + running + extra)

    results = {point.ghz: point.divides for point in points}
    passing, top = division.toggle_range(results, NEEDED_GHZ)
    print(f"toggle_points = {passing}")
    print(f"toggle_needed = {len(NEEDED_GHZ)}")
    print(f"f_toggle_max_ghz = {top:.4g}")
    if top == ABOVE_GHZ[-1]:
        print(f"# the chain still divides at {top} GHz, the highest point tried")

    judged = [point for point in points if point.ghz in NEEDED_GHZ] + running
    working = [point for point in judged if point.divides]
    if working:
        worst = max(working, key=lambda point: point.device_v)
        print(f"# largest device voltage on {worst.device} at {worst.ghz} GHz, {worst.swing:.1f} Vpp")
        print(f"device_v_max = {worst.device_v:.5g}")
    power = [point for point in running if point.ghz == POWER_GHZ and point.divides]
    if power:
        print(f"# power at {POWER_GHZ} GHz and {power[0].swing:.1f} Vpp")
        print(f"power_mw = {power[0].power_mw:.5g}")

    if smallest is None:
        print(f"# the chain divides at {TOP_GHZ} GHz at none of {', '.join(f'{s}' for s in SWINGS_TOP)} Vpp")
    else:
        print(f"swing_min_3g2_vpp = {smallest:.2g}")
    print(f"points = {sum(point.points for point in points + running + extra)}")
    return 0


def quadrature_bench(env, devices, nets):
    points = [Point(ghz, TANK_SWING[ghz], steps=QUADRATURE_STEPS, cycles=QUADRATURE_CYCLES, prescaler=False)
              for ghz in QUADRATURE_GHZ]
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
