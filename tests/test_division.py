import os
import re
from pathlib import Path

import numpy as np
import pytest

from saklo import division, measure, divider
from saklo.measure import MeasurementError
from saklo.runner import SimulationError, prepare, run_ngspice
from saklo.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8
F_INPUT = 2.5e9
STEP = 0.5e-12
START = 2e-9
CYCLES = 16


# SYNTHETIC OUTPUTS

def square(time, period, delay, duty=0.5, edge=20e-12, low=0.0, high=VDD):
    """Trapezoidal wave crossing the middle exactly at its edges."""
    rises = delay + period * np.arange(-2, int(time[-1] / period) + 3)
    points, levels = [], []
    for rise in rises:
        fall = rise + duty * period
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [low, high, high, low]
    return np.interp(time, points, levels)


def outputs(lag_deg=90.0, ratio=2, duty=None, lag_qn_deg=None, low=0.0, high=VDD, stop=12e-9):
    """ip, in, qp, qn of an ideal divider: I starts at 0.3 ns, Q lags by lag_deg of the output period."""
    duty = duty or {}
    time = np.arange(0, stop, STEP)
    period = ratio / F_INPUT
    start = 0.3e-9
    lag = lag_deg / 360 * period
    lag_n = (lag_qn_deg if lag_qn_deg is not None else lag_deg) / 360 * period
    waves = {
        "ip": square(time, period, start, duty.get("ip", 0.5), low=low, high=high),
        "in": square(time, period, start + period / 2, duty.get("in", 0.5), low=low, high=high),
        "qp": square(time, period, start + lag, duty.get("qp", 0.5), low=low, high=high),
        "qn": square(time, period, start + period / 2 + lag_n, duty.get("qn", 0.5), low=low, high=high),
    }
    return time, waves


def faults(time, waves):
    return division.division_faults(time, waves, F_INPUT, VDD, START, CYCLES)


# DIVISION

def test_ideal_divider_divides():
    time, waves = outputs()
    assert faults(time, waves) == []


def test_quarter_lag_reads_zero_error():
    time, waves = outputs()
    assert division.quadrature_error(time, waves, F_INPUT, VDD, START, CYCLES) == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("lag, error", [(95.0, 5.0), (86.0, 4.0)])
def test_quadrature_error_of_a_known_lag(lag, error):
    time, waves = outputs(lag_deg=lag)
    assert division.quadrature_error(time, waves, F_INPUT, VDD, START, CYCLES) == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("lag_p, lag_n", [(92.0, 87.0), (87.0, 92.0)])
def test_quadrature_error_takes_the_worse_pair(lag_p, lag_n):
    time, waves = outputs(lag_deg=lag_p, lag_qn_deg=lag_n)
    assert division.quadrature_error(time, waves, F_INPUT, VDD, START, CYCLES) == pytest.approx(3.0, abs=0.05)


def test_three_quarter_lag_is_refused():
    time, waves = outputs(lag_deg=270.0)
    found = faults(time, waves)
    assert any("270.0 degrees after ip" in fault for fault in found), found


def test_division_by_four_is_refused():
    time, waves = outputs(ratio=4)
    found = faults(time, waves)
    assert any("ip has 4 rising edges in 16 input cycles, 8 expected" in fault for fault in found), found


def test_undivided_clock_is_refused():
    time, waves = outputs(ratio=1)
    assert any("16 rising edges" in fault for fault in faults(time, waves))


def test_equal_outputs_are_not_complementary():
    time, waves = outputs()
    waves["in"] = waves["ip"].copy()
    assert any("ip and in are not complementary" in fault for fault in faults(time, waves))


def test_short_swing_is_refused():
    time, waves = outputs(low=0.3 * VDD, high=0.7 * VDD)
    found = faults(time, waves)
    assert any("ip does not pass 10% and 90%" in fault for fault in found), found


def drifting_outputs(drift):
    """An ideal divider whose period is off by drift per output period, with the ip fall that
    lies nearest the window's start 0.3 ps early or late against it."""
    time = np.arange(0, 12e-9, STEP)
    period = 2 / F_INPUT + drift
    start = START - np.sign(drift) * 0.3e-12 - 3 * period + period / 2
    waves = {name: square(time, period, start + offset * period) for name, offset in
             (("ip", 0), ("in", 0.5), ("qp", 0.25), ("qn", 0.75))}
    return time, waves


@pytest.mark.parametrize("drift", [0.1e-12, -0.1e-12])
def test_edges_on_both_ends_of_the_window_are_counted_once(drift):
    # The ip fall sits 0.3 ps on one side of the start and, 8 periods on, 0.5 ps on the other side
    # of the stop, so a fixed window counts 7 or 9 falls of a correct divider.
    time, waves = drifting_outputs(drift)
    falls = measure.crossings(time, waves["ip"], VDD / 2, False)
    stop = START + CYCLES / F_INPUT
    assert np.sum((falls >= START) & (falls < stop)) == (7 if drift > 0 else 9)
    assert faults(time, waves) == []


def test_a_missed_edge_is_seen_after_the_window_moves():
    time, waves = drifting_outputs(0.1e-12)
    waves["ip"][(time > 4.5e-9) & (time < 5.3e-9)] = 0.0
    found = faults(time, waves)
    assert any("ip has 7 rising edges in 16 input cycles, 8 expected" in fault for fault in found), found


def test_missing_output_fails():
    time, waves = outputs()
    del waves["qn"]
    with pytest.raises(MeasurementError, match="qn"):
        faults(time, waves)


def test_window_beyond_the_run_fails():
    time, waves = outputs(stop=6e-9)
    with pytest.raises(MeasurementError, match="not inside the run"):
        faults(time, waves)


def test_odd_window_fails():
    time, waves = outputs()
    with pytest.raises(MeasurementError, match="even number"):
        division.division_faults(time, waves, F_INPUT, VDD, START, 15)


# DUTY CYCLE

def test_duty_of_a_known_wave():
    time, waves = outputs(duty={"ip": 0.53})
    error, name = division.duty_error(time, waves, F_INPUT, VDD, START, CYCLES)
    assert (error, name) == (pytest.approx(3.0, abs=0.02), "ip")


@pytest.mark.parametrize("duty, worst", [({"ip": 0.53, "qn": 0.46}, "qn"), ({"ip": 0.46, "qn": 0.53}, "ip")])
def test_duty_error_takes_the_worse_output(duty, worst):
    time, waves = outputs(duty=duty)
    error, name = division.duty_error(time, waves, F_INPUT, VDD, START, CYCLES)
    assert (error, name) == (pytest.approx(4.0, abs=0.02), worst)


def test_flat_output_has_no_duty_cycle():
    time, waves = outputs()
    waves["qp"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="fewer than two rising edges"):
        division.duty_error(time, waves, F_INPUT, VDD, START, CYCLES)


# DEVICE VOLTAGE

def levels():
    time = np.linspace(0, 1e-9, 101)
    return {"time": time, "v(a)": 1.9 + 0.05 * np.sin(2e10 * time), "v(b)": np.full(101, 0.1),
            "v(c)": -0.04 * np.ones(101)}


@pytest.mark.parametrize("order", [1, -1])
def test_device_voltage_takes_the_worse_device(order):
    devices = [("x1", "nfet", ["a", "b", "0", "0"]), ("x2", "pfet", ["b", "c", "a", "a"])][::order]
    worst, where = division.device_voltage(levels(), devices, 0, 1e-9)
    assert worst == pytest.approx(1.95 + 0.04, abs=1e-3)
    assert where == "x2"


def test_device_voltage_without_a_net_fails():
    with pytest.raises(MeasurementError, match="no waveform for net d"):
        division.device_voltage(levels(), [("x1", "nfet", ["a", "d", "0", "0"])], 0, 1e-9)


# TOGGLE RANGE

NEEDED = (1.9, 2.2, 2.5, 2.8, 3.2)


def test_toggle_range_of_a_clean_sweep():
    results = {f: True for f in NEEDED + (3.6, 4.0)}
    results[4.5] = False
    assert division.toggle_range(results, NEEDED) == (5, 4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_toggle_range_stops_at_the_first_failure(order):
    items = [(1.9, True), (2.2, True), (2.5, False), (2.8, True), (3.2, True)][::order]
    assert division.toggle_range(dict(items), NEEDED) == (4, 2.2)


def test_toggle_range_with_the_lowest_point_failing():
    results = {f: f != 1.9 for f in NEEDED}
    assert division.toggle_range(results, NEEDED) == (4, 0.0)


def test_toggle_range_needs_every_point():
    with pytest.raises(MeasurementError, match="not tried"):
        division.toggle_range({1.9: True, 2.2: True}, NEEDED)
    with pytest.raises(MeasurementError, match="no frequencies"):
        division.toggle_range({}, NEEDED)


# FDIV

def fdiv_case(ratio=16, stop=40e-9, low=0.0, high=VDD, skip=None):
    """Input sine and a square at the input divided by ratio, optionally missing one input edge."""
    time = np.arange(0, stop, STEP)
    source = np.sin(2 * np.pi * F_INPUT * time)
    period = ratio / F_INPUT
    output = square(time, period, 0.15e-9, low=low, high=high)
    if skip is not None:
        late = time >= skip
        output[late] = square(time, period, 0.15e-9 + 1 / F_INPUT, low=low, high=high)[late]
    return time, output, source


def fdiv_faults(time, output, source, cycles=48):
    return division.ratio_faults(time, output, source, F_INPUT, VDD, START, cycles, 16)


def test_chain_needs_fdiv():
    time, output, source = fdiv_case()
    with pytest.raises(MeasurementError, match="no waveform for fdiv"):
        division.chain_faults(time, {"ip": output}, source, F_INPUT, VDD, START, 16)


def test_fdiv_at_a_sixteenth_divides():
    time, output, source = fdiv_case()
    assert fdiv_faults(time, output, source) == []


@pytest.mark.parametrize("ratio, halves", [(8, ", ".join(["4.00"] * 11)), (32, "16.00, 16.00")])
def test_fdiv_at_another_ratio_is_refused(ratio, halves):
    time, output, source = fdiv_case(ratio=ratio)
    found = fdiv_faults(time, output, source)
    assert found == [f"fdiv half periods last {halves} input periods, 8 expected"]


def test_one_missed_input_cycle_is_seen():
    time, output, source = fdiv_case(skip=9e-9)
    found = fdiv_faults(time, output, source)
    assert found == ["fdiv half periods last 8.00, 9.00, 8.00, 8.00, 8.00 input periods, 8 expected"], found


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_fdiv_off_half_duty_divides_whatever_the_input_phase(duty):
    # An input edge at 0.4 ns lies between the rise at 0.3 ns and the fall half a period plus
    # 3% later, so half periods hold 9 and 7 input edges, and each lasts 8 +- 0.48 periods.
    time = np.arange(0, 40e-9, STEP)
    source = np.sin(2 * np.pi * F_INPUT * time)
    output = square(time, 16 / F_INPUT, 0.3e-9, duty=duty)
    assert fdiv_faults(time, output, source) == []


@pytest.mark.parametrize("duty", [0.46, 0.54])
def test_fdiv_duty_beyond_a_half_input_period_is_refused(duty):
    time = np.arange(0, 40e-9, STEP)
    source = np.sin(2 * np.pi * F_INPUT * time)
    output = square(time, 16 / F_INPUT, 0.3e-9, duty=duty)
    found = fdiv_faults(time, output, source)
    assert len(found) == 1 and "7.36" in found[0] and "8.64" in found[0], found


def test_fdiv_stuck_for_a_period_is_seen():
    time, output, source = fdiv_case()
    output[(time > 9e-9) & (time < 16e-9)] = VDD
    found = fdiv_faults(time, output, source)
    assert len(found) == 1 and "24.00" in found[0], found


def test_fdiv_short_of_the_rails_is_refused():
    time, output, source = fdiv_case(low=0.25 * VDD, high=0.75 * VDD)
    assert fdiv_faults(time, output, source) == ["fdiv does not pass 10% and 90% of vdd"]


def test_fdiv_window_too_short_for_a_half_period():
    time, output, source = fdiv_case()
    # the output switches at 0.15 ns and every 3.2 ns after, so 4 cycles from 2 ns see one edge
    assert fdiv_faults(time, output, source, cycles=4) == ["fdiv crosses half the supply 1 times in 4 input cycles, "
                                                           "at least 2 needed"]
    assert fdiv_faults(time, output, source, cycles=16) == []


def test_fdiv_without_an_input_fails():
    time, output, source = fdiv_case()
    with pytest.raises(MeasurementError, match="input rises 0 times"):
        fdiv_faults(time, output, np.full_like(source, -1.0))


def test_fdiv_on_a_garbled_axis_fails():
    time, output, source = fdiv_case()
    with pytest.raises(MeasurementError, match="time axis"):
        fdiv_faults(time, output[:-5], source)


# SWING SEARCH

SWINGS = (0.8, 1.0, 1.3, 2.0, 3.0)


def search(dividing):
    calls = []

    def divides_at(swing):
        calls.append(swing)
        return swing in dividing

    smallest, tried = divider.swing_search(divides_at, SWINGS, 1.3)
    assert calls == tried
    return smallest, tried


def test_swing_search_walks_down_while_it_divides():
    assert search({1.0, 1.3, 2.0, 3.0}) == (1.0, [1.3, 1.0, 0.8])
    assert search({0.8, 1.0, 1.3, 2.0, 3.0}) == (0.8, [1.3, 1.0, 0.8])


def test_swing_search_walks_up_until_it_divides():
    assert search({2.0, 3.0}) == (2.0, [1.3, 2.0])
    assert search({3.0}) == (3.0, [1.3, 2.0, 3.0])


def test_swing_search_without_any_division():
    assert search(set()) == (None, [1.3, 2.0, 3.0])


def test_swing_search_from_a_swing_off_the_list_fails():
    with pytest.raises(MeasurementError, match="not in"):
        divider.swing_search(lambda swing: True, SWINGS, 1.2)


# BENCH PLUMBING

def test_points_of_each_transient_are_read_directly():
    text = "Accepted timepoints = 1148\n...\nAccepted timepoints = 2300\nAccepted timepoints = 700\n"
    assert divider.transient_points(text, 3) == [1148, 2300, 700]


def test_missing_transient_report_fails():
    with pytest.raises(SimulationError, match="2 transients reported where 3"):
        divider.transient_points("Accepted timepoints = 10\nAccepted timepoints = 20\n", 3)
    with pytest.raises(SimulationError, match="no accepted time points"):
        divider.transient_points("Accepted timepoints = 10\nAccepted timepoints = 0\n", 2)


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_files(folder, point, fdiv_ratio=16):
    time, waves = outputs(stop=point.end)
    columns = {"time": time}
    columns.update({f"v({name})": waves[name] for name in division.OUTPUTS})
    columns["v(fdiv)"] = square(time, fdiv_ratio / F_INPUT, 0.15e-9)
    columns["v(lp)"] = 0.85 + 0.3 * np.sin(2 * np.pi * F_INPUT * time)
    columns["v(ln)"] = 0.85 - 0.3 * np.sin(2 * np.pi * F_INPUT * time)
    columns["v(ckp)"] = square(time, 1 / F_INPUT, 0.1e-9)
    columns["v(ckn)"] = VDD - columns["v(ckp)"]
    columns["i(vdivider)"] = np.full(len(time), -0.5e-3)
    write_wrdata(folder / f"wave_{point.name}.txt", columns)
    write_wrdata(folder / f"levels_{point.name}.txt", {"time": time, "v(ip)": waves["ip"], "v(in)": waves["in"]})


def test_evaluate_reads_the_files_of_a_run(tmp_path):
    point = divider.Point(2.5, 1.3)
    run_files(tmp_path, point)
    devices = [("xdiv.x1", "nfet", ["ip", "in", "0", "0"])]
    divider.evaluate(tmp_path, point, VDD, devices, quadrature=True)
    assert point.divides, point.faults
    assert point.power_mw == pytest.approx(0.9, rel=1e-6)
    assert point.device_v == pytest.approx(VDD, abs=1e-6)
    assert point.quadrature_deg == pytest.approx(0, abs=0.05)
    assert point.clock == (pytest.approx(0), pytest.approx(VDD))


def test_evaluate_refuses_fdiv_at_an_eighth(tmp_path):
    point = divider.Point(2.5, 1.3)
    run_files(tmp_path, point, fdiv_ratio=8)
    divider.evaluate(tmp_path, point, VDD, [("xdiv.x1", "nfet", ["ip", "in", "0", "0"])])
    assert not point.divides
    assert any(fault.startswith("fdiv half periods last 4.00") for fault in point.faults), point.faults


def test_evaluate_refuses_a_garbled_waveform(tmp_path):
    point = divider.Point(2.5, 1.0)
    (tmp_path / f"wave_{point.name}.txt").write_text((CASES / "division_garbled.txt").read_text())
    with pytest.raises(WaveformError, match="not a number"):
        divider.evaluate(tmp_path, point, VDD, [])


def test_evaluate_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        divider.evaluate(tmp_path, divider.Point(2.5, 1.0), VDD, [])


# CLOCK INPUT COPY
# The copy of the clock inputs that whole-VCO decks load the buffer with must draw the same charge
# from each clock edge as the divider itself, dividing into its own loads.

CAPACITANCE_DECK = """\
* vco_qdiv against divider_input: charge drawn by a rising clock edge
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {root}/cells/vco_qdiv.spice
.include {root}/cells/vco_clkin.spice
.include {root}/benches/divider_load.spice
.include {root}/benches/divider_input.spice
.param supply=1.8 period={period} edge=30p
.temp 27
vdd vdd 0 {{supply}}
vload vdd_load 0 {{supply}}
voff off 0 0

* DIVIDER
vckp1 ckp1_source 0 pulse(0 {{supply}} 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
vckn1 ckn1_source 0 pulse({{supply}} 0 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
rckp1 ckp1_source ckp1 100
rckn1 ckn1_source ckn1 100
xdiv ckp1 ckn1 ip in qp qn off vdd 0 vco_qdiv
xprescaler ip prescaler vdd 0 vco_clkin
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load

* COPY
vckp2 ckp2_source 0 pulse(0 {{supply}} 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
vckn2 ckn2_source 0 pulse({{supply}} 0 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
rckp2 ckp2_source ckp2 100
rckn2 ckn2_source ckn2 100
xcopy ckp2 ckn2 vdd 0 divider_input

.control
set num_threads=1
save i(vckp1) i(vckn1) i(vckp2) i(vckn2) v(ip)
tran 2p {stop} 0 2p
rusage all
meas tran ip_rises_late trig at={first} targ v(ip) val=0.9 rise=1 td={first}
meas tran qp1 integ i(vckp1) from={first} to={middle}
meas tran qn1 integ i(vckn1) from={middle} to={last}
meas tran qp2 integ i(vckp2) from={first} to={middle}
meas tran qn2 integ i(vckn2) from={middle} to={last}
let ckp_divider = -qp1/1.8*1e15
let ckn_divider = -qn1/1.8*1e15
let ckp_copy = -qp2/1.8*1e15
let ckn_copy = -qn2/1.8*1e15
echo "ckp_divider = $&ckp_divider"
echo "ckn_divider = $&ckn_divider"
echo "ckp_copy = $&ckp_copy"
echo "ckn_copy = $&ckn_copy"
.endc
.end
"""


def test_clock_input_copy_matches_the_divider(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit cannot be reached")
    period = 1 / 2.45e9
    first = 12 * period
    prepare(tmp_path)
    (tmp_path / "capacitance.sp").write_text(CAPACITANCE_DECK.format(
        pdk=os.environ["PDK_ROOT"], root=ROOT, period=f"{period:.6g}", stop=f"{first + 2 * period:.6g}",
        first=f"{first:.6g}", middle=f"{first + period / 2:.6g}", last=f"{first + period:.6g}"))
    text = run_ngspice(tmp_path, "capacitance.sp", tmp_path / "capacitance.log")
    assert re.search(r"ip_rises_late\s*=", text), "the divider does not toggle under the test clocks"
    values = {name: float(value) for name, value in
              re.findall(r"^(ckp_divider|ckn_divider|ckp_copy|ckn_copy) = (\S+)$", text, re.MULTILINE)}
    assert len(values) == 4, f"capacitances not printed:\n{text[-2000:]}"
    for clock in ("ckp", "ckn"):
        assert 10 < values[f"{clock}_divider"] < 40, values
        assert values[f"{clock}_copy"] == pytest.approx(values[f"{clock}_divider"], rel=0.10)
