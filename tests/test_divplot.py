import numpy as np
import pytest

from saklo import divplot
from saklo.records import RecordError

F_INPUT = 2.5e9
VDD = 1.8
STEP = 2e-12


def square(time, period, delay):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def chain(ratio_ip=2, ratio_fdiv=16):
    time = np.arange(0, 15e-9, STEP)
    differential = np.sin(2 * np.pi * F_INPUT * time)
    period = ratio_ip / F_INPUT
    outputs = {"ip": square(time, period, 0.05e-9), "in": square(time, period, 0.05e-9 + period / 2),
               "qp": square(time, period, 0.05e-9 + period / 4), "qn": square(time, period, 0.05e-9 + 3 * period / 4),
               "fdiv": square(time, ratio_fdiv / F_INPUT, 0.1e-9)}
    return time, differential, outputs


def test_a_dividing_run_is_plotted(tmp_path):
    time, differential, outputs = chain()
    frequency = divplot.judged(time, differential, outputs, VDD)
    assert frequency == pytest.approx(F_INPUT, rel=1e-3)
    divplot.plot(tmp_path / "divided.png", time, differential, outputs, frequency, "test")
    assert (tmp_path / "divided.png").stat().st_size > 0


def test_a_run_that_does_not_divide_is_refused():
    time, differential, outputs = chain(ratio_fdiv=8)
    with pytest.raises(RecordError, match="does not divide: fdiv half periods"):
        divplot.judged(time, differential, outputs, VDD)


def test_supply_of_a_locked_corner():
    assert divplot.supply_of("tt") == 1.8
    assert divplot.supply_of("ss_cold") == 1.62
    with pytest.raises(RecordError, match="no locked corner named nokit_cold"):
        divplot.supply_of("nokit_cold")
