from pathlib import Path

import pytest

from saklo.powerup import buffer_offset, powered_down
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
