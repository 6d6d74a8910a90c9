import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from saklo import measure
from saklo.startup import read_startup
from saklo.runner import bench_env, bits, prepare, run_ngspice
from saklo.waveform import read_wrdata

T_RAMP_US = 1.0
WAIT_US = float(os.environ.get("SAKLO_WAIT_US", "100"))
EN_DELAY_NS = 5.0
SETTLE_STEP_NS = 5
RUNS = ((0, 0.2), (15, 1.6))
BUFFER_STAGES = (("xdut.xbuf.inp", "xdut.xbuf.midp"), ("xdut.xbuf.inn", "xdut.xbuf.midn"))

SETTLE = """\
* SAKLO power-up, code {code}, vtune {vtune} V, en low until {t_en} us
.include {header}
.include {netlist}
.include {root}/cells/saklo_vco.spice
.include {root}/benches/coil.spice
.include {root}/benches/divider_load.spice
.param bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0} vtune={vtune}

* RAMPED SOURCES
vsupply vdd 0 pwl(0 0 {t_ramp}u {{vdd}})
vload vdd_load 0 pwl(0 0 {t_ramp}u {{vdd}})
iref_bench iref 0 pwl(0 0 {t_ramp}u 50u)
rref_bench iref 0 1meg
vtune_bench vtune_source 0 pwl(0 0 {t_ramp}u {{vtune}})
rtune_bench vtune_source vtune 1k
vb3_bench b3_source 0 pwl(0 0 {t_ramp}u {{vdd*bit3}})
vb2_bench b2_source 0 pwl(0 0 {t_ramp}u {{vdd*bit2}})
vb1_bench b1_source 0 pwl(0 0 {t_ramp}u {{vdd*bit1}})
vb0_bench b0_source 0 pwl(0 0 {t_ramp}u {{vdd*bit0}})
rb3_bench b3_source b3 1k
rb2_bench b2_source b2 1k
rb1_bench b1_source b1 1k
rb0_bench b0_source b0 1k
ven_bench en_source 0 0
ren_bench en_source en 100
vpd_bench pd_source 0 0
rpd_bench pd_source pd 1k

* DEVICE UNDER TEST
xdut vdd 0 iref en pd vtune b3 b2 b1 b0 lp ln outp outn saklo_vco
xcoil lp ln 0 coil
xloadp outp vdd_load 0 divider_load
xloadn outn vdd_load 0 divider_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1n {t_stop}u {t_save}u {step}n
wrdata state.txt all
rusage all
.endc
.end
"""

START = """\
* SAKLO start-up from {origin}, code {code}, vtune {vtune} V
.include {header}
.include {netlist}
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
tran 8p 125n {uic}
wrdata {wave}.txt v(lp) v(ln) v(en){outputs}
rusage all
.endc
.end
"""


def ngspice(folder, deck):
    run_ngspice(folder, deck, folder / f"{deck}.log")


def final_state(path):
    """Node voltages at the last saved point of the settle run; branch currents are left out."""
    wave = read_wrdata(path)
    return {name: values[-1] for name, values in wave.items() if name != "time" and "#" not in name}


def buffer_offset(path):
    """Largest |input - output| of either self-biased buffer stage over the saved end of a run."""
    wave = read_wrdata(path, [node for stage in BUFFER_STAGES for node in stage])
    return max(float(np.max(np.abs(wave[gate] - wave[drain]))) for gate, drain in BUFFER_STAGES)


def buffer_rail_time(path, vdd, t_enable):
    """Time from en until both buffer outputs pass 10% and 90% of vdd in every later tank cycle."""
    wave = read_wrdata(path, ["v(lp)", "v(ln)", "v(outp)", "v(outn)"])
    time = wave["time"]
    edges = measure.crossings(time, wave["v(lp)"] - wave["v(ln)"], 0.0, rising=True)
    edges = edges[edges > t_enable]
    return measure.rail_to_rail_start(time, [wave["v(outp)"], wave["v(outn)"]], edges, vdd) - t_enable


def power_up(code, vtune, env):
    folder = env["folder"] / f"run_c{code:02d}"
    prepare(folder)
    common = dict(code=code, vtune=vtune, header=env["header"], netlist=env["netlist"], root=env["root"],
                  **bits(code))

    # The settle run takes steps of up to 5 ns, which serve only while the core is off, so it
    # stops 5 ns short of en and its last point starts the start-up run. The step ceiling is
    # given because ngspice otherwise takes a fiftieth of the saved window, 0.2 ns here. The
    # slowest nodes settle in tens of us, and 1 ns steps gave the same state at 101,000 points.
    t_stop = T_RAMP_US + WAIT_US - EN_DELAY_NS / 1e3
    (folder / "settle.sp").write_text(SETTLE.format(
        t_ramp=T_RAMP_US, t_en=T_RAMP_US + WAIT_US, t_stop=f"{t_stop:.4f}", t_save=f"{t_stop - 0.01:.4f}",
        step=SETTLE_STEP_NS, **common))

    # The same start-up from the DC operating point, with every bias settled, sets the target.
    (folder / "settled.sp").write_text(START.format(
        en_delay=EN_DELAY_NS, ics="", uic="", wave="settled", outputs="", origin="the DC operating point",
        **common))
    with ThreadPoolExecutor(max_workers=1) as pool:
        target = pool.submit(ngspice, folder, "settled.sp")
        ngspice(folder, "settle.sp")
        target.result()

    state = final_state(folder / "state.txt")
    ics = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(state.items()))
    (folder / "start.sp").write_text(START.format(
        en_delay=EN_DELAY_NS, ics="* POWER-UP STATE\n" + ics, uic="uic", wave="powerup", outputs=" v(outp) v(outn)",
        origin="the power-up state", **common))
    ngspice(folder, "start.sp")

    time, differential, t_enable = read_startup(folder / "settled.txt", env["vdd"])
    reference = measure.settled_oscillation(time, differential)
    time, differential, t_enable = read_startup(folder / "powerup.txt", env["vdd"])
    swing, f_check = measure.oscillation_near(time, differential, t_enable + 50e-9)
    figures = {
        f"swing_50ns_code{code}_pct": 100 * swing / reference[0],
        f"f_error_50ns_code{code}_pct": 100 * (f_check / reference[1] - 1),
    }
    try:
        figures[f"t90_code{code}_ns"] = 1e9 * measure.startup_time(time, differential, t_enable, reference=reference)
    except measure.MeasurementError as error:
        print(f"start-up of code {code} after power-up not measured: {error}", file=sys.stderr)

    figures[f"buffer_offset_code{code}_uv"] = 1e6 * buffer_offset(folder / "state.txt")
    try:
        figures[f"buffer_rail_code{code}_ns"] = 1e9 * buffer_rail_time(folder / "powerup.txt", env["vdd"], t_enable)
    except measure.MeasurementError as error:
        print(f"buffer outputs of code {code} after power-up not measured: {error}", file=sys.stderr)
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
        for name, unit in (("buffer_offset", "uv"), ("buffer_rail", "ns")):
            worst = max(results[f"{name}_code{code}_{unit}"] for code, results in measured.items())
            print(f"{name}_{unit} = {worst:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
