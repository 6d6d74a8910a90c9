from pathlib import Path

import pytest

from saklo.measure import MeasurementError
from saklo.powerup import BIAS_NODES, bias_error, buffer_offset, operating_point, powered_down
from saklo.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name, offset", [
    ("state_buffer_p.txt", 10e-3),
    ("state_buffer_n.txt", 15e-3),
])
def test_buffer_offset_is_the_worse_side(name, offset):
    assert buffer_offset(CASES / name) == pytest.approx(offset, abs=1e-9)


def test_buffer_offset_needs_both_stages():
    with pytest.raises(WaveformError, match="no column"):
        buffer_offset(CASES / "wave_good.txt")


def test_power_down_current_adds_both_pins_and_output_is_the_highest():
    # 0.4 uA from vdd and 0.2 uA from vdd_div; qn holds 3 mV, the highest of the five outputs
    current, level = powered_down(CASES / "pd_state.txt")
    assert current == pytest.approx(0.6e-6, rel=1e-9)
    assert level == pytest.approx(3e-3, rel=1e-9)


def test_power_down_needs_both_supplies():
    with pytest.raises(WaveformError, match="no column"):
        powered_down(CASES / "state_buffer_p.txt")


def operating_text(shift=None):
    levels = {node: 0.5 for node in BIAS_NODES}
    levels.update(shift or {})
    return "".join(f"{node} = {value:.6e}\n" for node, value in levels.items()) + "vsupply#branch = -1.0e-03\n"


def test_bias_error_is_the_farthest_node_in_either_order(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(operating_text())
    levels = operating_point(path)
    state = {node: 0.5 for node in BIAS_NODES}
    state["xdut.xosc.vwell"] = 0.52
    state["xdut.xosc.xvar.gp"] = 0.47
    assert bias_error(state, levels) == (pytest.approx(0.03), "xdut.xosc.xvar.gp")
    state["xdut.xosc.vwell"] = 0.46
    assert bias_error(state, levels) == (pytest.approx(0.04), "xdut.xosc.vwell")


def test_garbled_or_short_operating_point_is_refused(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(operating_text() + "xdut.xosc.pgate = nan-ish\n")
    with pytest.raises(MeasurementError, match="unparsed line"):
        operating_point(path)
    path.write_text("".join(line + "\n" for line in operating_text().splitlines() if "vwell" not in line))
    with pytest.raises(MeasurementError, match="no operating point of xdut.xosc.vwell"):
        operating_point(path)
    with pytest.raises(MeasurementError, match="has no"):
        bias_error({}, {node: 0.5 for node in BIAS_NODES})
