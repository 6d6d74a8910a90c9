import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from saklo import division, measure
from saklo.startup import read_startup
from saklo.runner import bench_env, bits, prepare, run_ngspice
from saklo.waveform import read_wrdata

T_RAMP_US = 1.0
PD_HELD_US = 40.0
PD_FALL_NS = 10.0
WAIT_US = float(os.environ.get("SAKLO_WAIT_US", "100"))
EN_DELAY_NS = 5.0
SETTLE_STEP_NS = 5
SAVED_NS = 10.0
RUNS = ((0, 0.2), (15, 1.6))
OSC = "xdut.xosc"
BUFFER_STAGES = ((f"{OSC}.xbuf.inp", f"{OSC}.xbuf.midp"), (f"{OSC}.xbuf.inn", f"{OSC}.xbuf.midn"))
BUFFER_OUTPUTS = ("v(xdut.outp)", "v(xdut.outn)")
OUTPUTS = ("ip", "in", "qp", "qn", "fdiv")
SUPPLIES = ("vsupply#branch", "vdivider#branch")  # as wrdata names them when it writes all
DIVIDED_CYCLES = 40  # tank cycles over which the divided outputs are judged, at the end of the run

# Bias nodes compared at en with the operating point, which is where they settle
BIAS_NODES = ("xdut.xosc.pgate", "xdut.xosc.vgate", "xdut.xosc.vwell", "xdut.xosc.xvar.gp", "xdut.xosc.xvar.gn",
              "xdut.xosc.xbank.mid", "lp", "ln", "xdut.xosc.xbuf.inp", "xdut.xosc.xbuf.inn")

# The IP powers up with pd high, as an open pin would hold it, and pd falls at the end of the
# first run, which reads the supply current and the outputs in power-down over its last 10 ns.
# The second run starts from that state, lets pd fall and waits for en.
HEAD = """\
* SAKLO power-up, code {code}, vtune {vtune} V, {what}
.include {header}
.include {netlist}
.include {root}/cells/vco_osc.spice
.include {root}/cells/saklo_vco.spice
.include {root}/benches/coil.spice
.include {root}/benches/divider_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {root}/benches/fdiv_load.spice
.param bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0} vtune={vtune}
"""

RAMPED = """\
* RAMPED SOURCES
vsupply vdd 0 pwl(0 0 {t_ramp}u {{vdd}})
vdivider vdd_div 0 pwl(0 0 {t_ramp}u {{vdd_div}})
vload vdd_load 0 pwl(0 0 {t_ramp}u {{vdd_div}})
iref_bench iref 0 pwl(0 0 {t_ramp}u 50u)
vtune_bench vtune_source 0 pwl(0 0 {t_ramp}u {{vtune}})
vb3_bench b3_source 0 pwl(0 0 {t_ramp}u {{vdd*bit3}})
vb2_bench b2_source 0 pwl(0 0 {t_ramp}u {{vdd*bit2}})
vb1_bench b1_source 0 pwl(0 0 {t_ramp}u {{vdd*bit1}})
vb0_bench b0_source 0 pwl(0 0 {t_ramp}u {{vdd*bit0}})
vpd_bench pd_source 0 pwl(0 0 {t_ramp}u {{vdd}})
"""

HELD = """\
* SOURCES AT THEIR LEVELS, PD FALLING
vsupply vdd 0 {{vdd}}
vdivider vdd_div 0 {{vdd_div}}
vload vdd_load 0 {{vdd_div}}
iref_bench iref 0 50u
vtune_bench vtune_source 0 {{vtune}}
vb3_bench b3_source 0 {{vdd*bit3}}
vb2_bench b2_source 0 {{vdd*bit2}}
vb1_bench b1_source 0 {{vdd*bit1}}
vb0_bench b0_source 0 {{vdd*bit0}}
vpd_bench pd_source 0 pwl(0 {{vdd}} 1n {{vdd}} {pd_fall}n 0)
"""

SETTLE = """\
rref_bench iref 0 1meg
rtune_bench vtune_source vtune 1k
rb3_bench b3_source b3 1k
rb2_bench b2_source b2 1k
rb1_bench b1_source b1 1k
rb0_bench b0_source b0 1k
ven_bench en_source 0 0
ren_bench en_source en 100
rpd_bench pd_source pd 1k

* DEVICE UNDER TEST
xdut vdd vdd_div 0 iref en pd vtune b3 b2 b1 b0 lp ln ip in qp qn fdiv saklo_vco
xcoil lp ln 0 coil
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load
xloadfdiv fdiv vdd_load 0 fdiv_load
{ics}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1n {t_stop}u {t_save}u {step}n {uic}
wrdata {state}.txt all
rusage accept
.endc
.end
"""

OPERATING = """\
* SAKLO operating point with en low, code {code}, vtune {vtune} V
.include {header}
.include {netlist}
.include {root}/cells/vco_osc.spice
.include {root}/cells/saklo_vco.spice
.include {root}/benches/coil.spice
.param bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0} vtune={vtune} en_low=0 t_en=1
.include {root}/benches/fixture.spice
xcoil lp ln 0 coil

.control
op
print all > op.txt
.endc
.end
"""

START = """\
* SAKLO start-up from {origin}, code {code}, vtune {vtune} V
.include {header}
.include {netlist}
.include {root}/cells/vco_osc.spice
.include {root}/cells/saklo_vco.spice
.include {root}/benches/coil.spice
.param bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0} vtune={vtune} en_low=0 t_en={en_delay}n
.include {root}/benches/fixture.spice
xcoil lp ln 0 coil_noisy

{ics}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(lp) v(ln) v(en){outputs}
tran 8p 110n {uic}
wrdata {wave}.txt v(lp) v(ln) v(en){outputs}
rusage accept
.endc
.end
"""


def ngspice(folder, deck):
    run_ngspice(folder, deck, folder / f"{deck}.log")


def final_state(path):
    """Node voltages at the last saved point of the settle run; branch currents are left out."""
    wave = read_wrdata(path)
    return {name: values[-1] for name, values in wave.items() if name != "time" and "#" not in name}


def operating_point(path):
    """{node: volts} of the 'name = value' lines that print writes after op."""
    levels = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        try:
            levels[name.strip().lower()] = float(value)
        except ValueError:
            raise measure.MeasurementError(f"{path}: unparsed line {line!r}") from None
    missing = [node for node in BIAS_NODES if node not in levels]
    if missing:
        raise measure.MeasurementError(f"{path}: no operating point of {', '.join(missing)}")
    return levels


def bias_error(state, levels):
    """Largest distance of a bias node at en from its operating point, and the node."""
    missing = [node for node in BIAS_NODES if node not in state]
    if missing:
        raise measure.MeasurementError(f"the power-up state has no {', '.join(missing)}")
    return max((abs(state[node] - levels[node]), node) for node in BIAS_NODES)


def initial_conditions(path):
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(final_state(path).items()))


def buffer_offset(path):
    """Largest |input - output| of either self-biased buffer stage over the saved end of a run."""
    wave = read_wrdata(path, [node for stage in BUFFER_STAGES for node in stage])
    return max(float(np.max(np.abs(wave[gate] - wave[drain]))) for gate, drain in BUFFER_STAGES)


def powered_down(path):
    """Supply current of both pins (A) and the largest output level (V) over the saved end of a run."""
    wave = read_wrdata(path, list(SUPPLIES) + list(OUTPUTS))
    time = wave["time"]
    current = -sum(measure.time_mean(time, wave[name], time[0], time[-1]) for name in SUPPLIES)
    level = max(float(np.max(np.abs(wave[name]))) for name in OUTPUTS)
    return current, level


def buffer_rail_time(path, vdd, t_enable):
    """Time from en until both buffer outputs pass 10% and 90% of vdd in every later tank cycle."""
    wave = read_wrdata(path, ["v(lp)", "v(ln)", *BUFFER_OUTPUTS])
    time = wave["time"]
    edges = measure.crossings(time, wave["v(lp)"] - wave["v(ln)"], 0.0, rising=True)
    edges = edges[edges > t_enable]
    return measure.rail_to_rail_start(time, [wave[name] for name in BUFFER_OUTPUTS], edges, vdd) - t_enable


def divided_faults(path, vdd):
    """Reasons why the divider does not divide over the last tank cycles of the start-up run."""
    wave = read_wrdata(path, ["v(lp)", "v(ln)"] + [f"v({name})" for name in OUTPUTS])
    time = wave["time"]
    edges = measure.cycle_edges(time, wave["v(lp)"] - wave["v(ln)"], DIVIDED_CYCLES)
    frequency = DIVIDED_CYCLES / (edges[-1] - edges[0])
    waves = {name: wave[f"v({name})"] for name in OUTPUTS}
    return division.chain_faults(time, waves, frequency, vdd, edges[0], DIVIDED_CYCLES)


def power_up(code, vtune, env):
    folder = env["folder"] / f"run_c{code:02d}"
    prepare(folder)
    common = dict(code=code, vtune=vtune, header=env["header"], netlist=env["netlist"], root=env["root"],
                  **bits(code))

    # The settle runs take steps of up to 5 ns, which serve only while the core is off, and the
    # second stops 5 ns short of en, so that its last point starts the start-up run. The step
    # ceiling is given because ngspice otherwise takes a fiftieth of the saved window, 0.2 ns
    # here. The slowest nodes settle in tens of us, and 1 ns steps gave the same state at
    # 101,000 points.
    (folder / "down.sp").write_text(
        HEAD.format(what=f"pd high until {T_RAMP_US + PD_HELD_US:g} us", **common)
        + RAMPED.format(t_ramp=T_RAMP_US)
        + SETTLE.format(ics="", t_stop=f"{T_RAMP_US + PD_HELD_US:.4f}",
                        t_save=f"{T_RAMP_US + PD_HELD_US - SAVED_NS / 1e3:.4f}", step=SETTLE_STEP_NS, uic="",
                        state="down"))

    # The operating point with en low is where every bias settles, and the state at en is
    # compared with it.
    (folder / "operating.sp").write_text(OPERATING.format(**common))
    with ThreadPoolExecutor(max_workers=1) as pool:
        target = pool.submit(run_ngspice, folder, "operating.sp", folder / "operating.sp.log", "")
        ngspice(folder, "down.sp")
        t_stop = WAIT_US - EN_DELAY_NS / 1e3
        (folder / "settle.sp").write_text(
            HEAD.format(what=f"pd falling, en low for {WAIT_US:g} us", **common)
            + HELD.format(pd_fall=PD_FALL_NS)
            + SETTLE.format(ics="* POWER-DOWN STATE\n" + initial_conditions(folder / "down.txt"),
                            t_stop=f"{t_stop:.4f}", t_save=f"{t_stop - SAVED_NS / 1e3:.4f}", step=SETTLE_STEP_NS,
                            uic="uic", state="state"))
        ngspice(folder, "settle.sp")
        target.result()

    outputs = "".join(f" {name}" for name in BUFFER_OUTPUTS) + "".join(f" v({name})" for name in OUTPUTS)
    (folder / "start.sp").write_text(START.format(
        en_delay=EN_DELAY_NS, ics="* POWER-UP STATE\n" + initial_conditions(folder / "state.txt"), uic="uic",
        wave="powerup", outputs=outputs, origin="the power-up state", **common))
    ngspice(folder, "start.sp")

    time, differential, t_enable = read_startup(folder / "powerup.txt", env["vdd"])
    final = measure.settled_oscillation(time, differential)
    swing, f_check = measure.oscillation_near(time, differential, t_enable + 50e-9)
    current, level = powered_down(folder / "down.txt")
    error, node = bias_error(final_state(folder / "state.txt"), operating_point(folder / "op.txt"))
    print(f"# code {code}: largest bias error at en on {node}", file=sys.stderr)
    figures = {
        f"swing_50ns_code{code}_pct": 100 * swing / final[0],
        f"f_error_50ns_code{code}_pct": 100 * (f_check / final[1] - 1),
        f"bias_error_code{code}_mv": 1e3 * error,
        f"pd_current_code{code}_ua": 1e6 * current,
        f"pd_output_code{code}_mv": 1e3 * level,
    }
    try:
        figures[f"t90_code{code}_ns"] = 1e9 * measure.startup_time(time, differential, t_enable)
    except measure.MeasurementError as error:
        print(f"start-up of code {code} after power-up not measured: {error}", file=sys.stderr)

    figures[f"buffer_offset_code{code}_uv"] = 1e6 * buffer_offset(folder / "state.txt")
    try:
        figures[f"buffer_rail_code{code}_ns"] = 1e9 * buffer_rail_time(folder / "powerup.txt", env["vdd"], t_enable)
    except measure.MeasurementError as error:
        print(f"buffer outputs of code {code} after power-up not measured: {error}", file=sys.stderr)
    try:
        faults = divided_faults(folder / "powerup.txt", env["vdd_div"])
    except measure.MeasurementError as error:
        faults = [str(error)]
    for fault in faults:
        print(f"# code {code}, divided outputs after power-up: {fault}", file=sys.stderr)
    figures[f"divider_starts_code{code}"] = 0 if faults else 1
    return figures


def main():
    env = bench_env()
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        futures = {code: pool.submit(power_up, code, vtune, env) for code, vtune in RUNS}
    failed, measured = False, {}
    for code, future in futures.items():
        try:
            figures = future.result()
        except Exception as error:
            print(f"start-up of code {code} after power-up not measured: {error}", file=sys.stderr)
            failed = True
            continue
        failed = failed or any(f"{name}_code{code}_ns" not in figures for name in ("t90", "buffer_rail"))
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        measured[code] = figures

    # WORST OF BOTH CODES
    if not failed:
        for name, unit in (("buffer_offset", "uv"), ("buffer_rail", "ns"), ("pd_current", "ua"), ("pd_output", "mv")):
            worst = max(results[f"{name}_code{code}_{unit}"] for code, results in measured.items())
            print(f"{name}_{unit} = {worst:.4g}")
        print(f"divider_starts = {sum(results[f'divider_starts_code{code}'] for code, results in measured.items())}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
