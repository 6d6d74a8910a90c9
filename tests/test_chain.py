import numpy as np
import pytest

from saklo import division
from saklo.measure import MeasurementError

VDD = 1.8
F_INPUT = 2.5e9
STEP = 1e-12


def clock(ratio, delay=0.37e-9, low=0.0, high=VDD, stop=20e-9):
    """A square wave at the input frequency divided by ratio, with 20 ps edges."""
    time = np.arange(0, stop, STEP)
    period = ratio / F_INPUT
    phase = ((time - delay) % period) / period
    wave = np.where(phase < 0.5, high, low).astype(float)
    kernel = np.ones(20) / 20
    return time, np.convolve(wave, kernel, mode="same")


def test_a_sixteenth_passes_and_other_ratios_fail():
    time, fdiv = clock(16)
    assert division.prescaler_faults(time, fdiv, F_INPUT, VDD, 2e-9, 16) == []
    time, fdiv = clock(8)
    faults = division.prescaler_faults(time, fdiv, F_INPUT, VDD, 2e-9, 16)
    assert faults and "4.00" in faults[0]
    time, fdiv = clock(32)
    faults = division.prescaler_faults(time, fdiv, F_INPUT, VDD, 2e-9, 16)
    assert faults and ("half periods of 16.00" in faults[0] or "crosses half the supply" in faults[0])


def test_a_short_window_sees_too_few_edges():
    time, fdiv = clock(16, delay=0.0)
    # 4 input cycles (1.6 ns) from 0.5 ns hold no edge of a 6.4 ns period that switches at 0 and 3.2 ns
    faults = division.prescaler_faults(time, fdiv, F_INPUT, VDD, 0.5e-9, 4)
    assert faults == ["fdiv crosses half the supply 0 times in 4 input cycles, two or more needed"]


def test_a_weak_fdiv_is_refused():
    time, fdiv = clock(16, low=0.3, high=1.5)
    assert division.prescaler_faults(time, fdiv, F_INPUT, VDD, 2e-9, 16) == [
        "fdiv does not pass 10% and 90% of vdd"]


def test_chain_needs_fdiv_and_a_window_inside_the_run():
    time, fdiv = clock(16)
    with pytest.raises(MeasurementError, match="no waveform for fdiv"):
        division.chain_faults(time, {"ip": fdiv}, F_INPUT, VDD, 2e-9, 16)
    with pytest.raises(MeasurementError, match="not inside the run"):
        division.prescaler_faults(time, fdiv, F_INPUT, VDD, 15e-9, 16)
