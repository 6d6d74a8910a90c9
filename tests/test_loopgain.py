from pathlib import Path

import numpy as np
import pytest

from saklo import loopgain
from saklo.bufferloop import probe_buffer
from saklo.measure import MeasurementError
from saklo.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(5, 11, 6 * 37 + 1)


# TIAN INJECTION

def probe_readings(frequency, gm=1e-3, g1=1e-4, c1=100e-15, g2=1e-4, c2=50e-15, g_bypass=1e-5):
    """Probe readings of a transconductor loop, solved by nodal analysis.

    Node a is the transconductor's input, node b its output, and the probe sits between them.
    A conductance from a to b bypasses the break, and the loop gain is still gm / (Ya + Yb).
    """
    readings = {"v_forward": [], "v_return": [], "current": []}
    for f in frequency:
        s = 2j * np.pi * f
        ya, yb = g1 + s * c1, g2 + s * c2
        # unknowns va, vb, J (probe current from a through the source to b)
        matrix = np.array([[ya + g_bypass, -g_bypass, 1],
                           [gm - g_bypass, yb + g_bypass, -1],
                           [1, -1, 0]], complex)
        va, vb, _ = np.linalg.solve(matrix, [0, 0, 1])
        _, _, current = np.linalg.solve(matrix, [0, 1, 0])
        readings["v_forward"].append(va)
        readings["v_return"].append(vb)
        readings["current"].append(current)
    return {name: np.array(values) for name, values in readings.items()}


def test_tian_gain_of_a_known_loop():
    readings = probe_readings(FREQUENCY)
    gain = loopgain.tian_loop_gain(readings["v_forward"], readings["v_return"], readings["current"])
    expected = 1e-3 / (2e-4 + 2j * np.pi * FREQUENCY * 150e-15)
    assert gain == pytest.approx(expected, rel=1e-9)
    assert gain[0].real == pytest.approx(5.0, rel=1e-6)


def test_tian_gain_of_positive_feedback_is_negative():
    readings = probe_readings(FREQUENCY[:1], gm=-1e-3)
    gain = loopgain.tian_loop_gain(readings["v_forward"], readings["v_return"], readings["current"])
    assert gain[0].real == pytest.approx(-5.0, rel=1e-6)


def test_tian_refuses_a_dead_probe():
    with pytest.raises(MeasurementError, match="probe reads zero"):
        loopgain.tian_loop_gain([0.1, 0.0], [0.5, 0.5], [-0.5, -0.5])


# PHASE MARGIN

def two_pole(frequency, dc=20.0, f1=10e6, f2=500e6):
    return dc / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def test_margin_of_a_two_pole_loop():
    f1, f2 = 10e6, 500e6
    # |T| = 1 where (1 + x / f1^2)(1 + x / f2^2) = 400, x = f^2
    roots = np.roots([1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - 400])
    f_unity = np.sqrt(roots[roots > 0][0])
    margin = 180 - np.degrees(np.arctan(f_unity / f1) + np.arctan(f_unity / f2))
    measured, f_measured = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    assert measured == pytest.approx(margin, abs=0.3)
    assert f_measured == pytest.approx(f_unity, rel=0.01)
    doubled, _ = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, dc=40.0))
    assert measured - doubled > 5


def test_lag_past_180_degrees_gives_a_negative_margin():
    # three poles at 10 MHz: unity at x = sqrt(100^(2/3) - 1), margin 180 - 3 atan(x)
    gain = 100 / (1 + 1j * FREQUENCY / 10e6) ** 3
    x = np.sqrt(100 ** (2 / 3) - 1)
    measured, f_measured = loopgain.phase_margin(FREQUENCY, gain)
    assert measured == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.3)
    assert measured < -50
    assert f_measured == pytest.approx(10e6 * x, rel=0.01)


def piecewise(margins):
    """A loop gain that crosses unity at 10 MHz, 100 MHz and 1 GHz with the given margins."""
    log_f = np.log10(FREQUENCY)
    level = np.interp(log_f, [5, 7, 7.5, 8, 8.5, 9, 11], [1, 0, -0.5, 0, 0.5, 0, -2])
    knots = [5, 6.5, 7.4, 7.6, 8.4, 8.6, 11]
    phases = [m - 180 for m in margins]
    phase = np.interp(log_f, knots, [0, phases[0], phases[0], phases[1], phases[1], phases[2], phases[2]])
    return 10**level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, worst, f_worst", [
    ((120, 30, 80), 30, 1e8),
    ((30, 120, 80), 30, 1e7),
    ((120, 80, 30), 30, 1e9),
])
def test_margin_is_the_worst_crossing(margins, worst, f_worst):
    measured, f_measured = loopgain.phase_margin(FREQUENCY, piecewise(margins))
    assert measured == pytest.approx(worst, abs=1e-6)
    assert f_measured == pytest.approx(f_worst, rel=1e-3)


def test_positive_feedback_is_refused():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        loopgain.phase_margin(FREQUENCY, -two_pole(FREQUENCY))


def test_gain_below_unity_is_refused():
    with pytest.raises(MeasurementError, match="never crosses unity"):
        loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, dc=0.8))


def test_gain_above_unity_at_the_top_is_refused():
    with pytest.raises(MeasurementError, match="top of the sweep"):
        loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, dc=1e6, f1=1e9, f2=1e12))


def test_worst_side_in_either_order():
    assert loopgain.worst_margin({"p": (50.0, 4e8), "n": (60.0, 5e8)}) == ("p", 50.0, 4e8)
    assert loopgain.worst_margin({"p": (60.0, 5e8), "n": (50.0, 4e8)}) == ("n", 50.0, 4e8)
    with pytest.raises(MeasurementError):
        loopgain.worst_margin({})


# AC FILES

def test_reads_complex_columns():
    columns = loopgain.read_ac(CASES / "ac_good.txt", ["v(a)", "i(vprobe)"])
    assert list(columns["frequency"]) == [1e6, 1e7]
    assert columns["v(a)"][1] == pytest.approx(0.75 + 0.2j)
    assert columns["i(vprobe)"][0] == pytest.approx(-0.2 + 0.03j)


@pytest.mark.parametrize("name, names, message", [
    ("missing.txt", [], "no such AC file"),
    ("ac_garbled.txt", [], "not a number"),
    ("ac_unpaired.txt", [], "pairs"),
    ("wave_good.txt", [], "frequency"),
    ("ac_good.txt", ["v(b)"], "no column 'v\\(b\\)'"),
])
def test_bad_ac_files_fail_clearly(name, names, message):
    with pytest.raises(MeasurementError, match=message):
        loopgain.read_ac(CASES / name, names)


# PROBE

def test_probe_splits_each_feedback_resistor_from_its_gates():
    probed = probe_buffer((ROOT / "cells" / "vco_buffer.spice").read_text())
    lines = [line.split() for line in probed.splitlines() if line and not line.startswith("*")]
    by_name = {words[0]: words for words in lines}
    assert by_name["xrfp"][1:3] == ["inp_return", "feedp"]
    assert by_name["xrfn"][1:3] == ["inn_return", "feedn"]
    assert by_name["vprobe_p"][1:3] == ["inp", "inp_return"]
    assert by_name["iprobe_n"][1:3] == ["vss", "inn_return"]
    assert by_name["xn1p"][2] == "inp"
    assert by_name["xcp"][2] == "inp"


def test_probe_refuses_a_buffer_without_its_resistor():
    text = (ROOT / "cells" / "vco_buffer.spice").read_text().replace("xrfn inn", "xrfq inn")
    with pytest.raises(NetlistError, match="xrfn"):
        probe_buffer(text)
    with pytest.raises(NetlistError, match="vco_buffer"):
        probe_buffer("* empty\n")
