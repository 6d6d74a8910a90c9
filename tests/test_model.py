import math
from pathlib import Path

import numpy as np
import pytest

from saklo import model, modelbench
from saklo.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


# LEESON AND SCHERER
def test_leeson_worked_case():
    # f0 2.4 GHz, Q 10, A 1.0 V peak across Rp 500 ohm, F 2, T 300 K, 1 MHz, no flicker:
    # Ps = 1.0^2 / 1000 = 1.0 mW, 2FkT/Ps = 1.6567788e-17,
    # (f0 / 2Q df)^2 = 120^2 = 14400, L = 1.6567788e-17 * 14401 = 2.385927e-13 = -126.2234 dBc/Hz
    value = model.leeson(1e6, 2.4e9, 10, 1.0, 500, 2, 300 - 273.15, 0.0)
    assert value == pytest.approx(2.385927e-13, rel=1e-6)
    assert model.dbc(value) == pytest.approx(-126.2234, abs=1e-3)


@pytest.mark.parametrize("offset, factor", [(1e5, 2.0), (1e4, 11.0), (1e6, 1.1)])
def test_scherer_term_at_below_and_above_the_corner(offset, factor):
    plain = model.leeson(offset, 2.4e9, 10, 1.0, 500, 2, 27, 0.0)
    assert model.leeson(offset, 2.4e9, 10, 1.0, 500, 2, 27, 1e5) / plain == pytest.approx(factor, rel=1e-12)


def test_factor_of_two_in_power_and_q():
    base = model.dbc(model.leeson(1e6, 2.4e9, 10, 1.0, 500, 2, 27, 0.0))
    double_power = model.dbc(model.leeson(1e6, 2.4e9, 10, math.sqrt(2), 500, 2, 27, 0.0))
    double_q = model.dbc(model.leeson(1e6, 2.4e9, 20, 1.0, 500, 2, 27, 0.0))
    assert base - double_power == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert base - double_q == pytest.approx(6.02, abs=0.01)


def test_leeson_refuses_nonsense():
    with pytest.raises(model.ModelError):
        model.leeson(1e6, 2.4e9, 10, 1.0, -500, 2, 27, 0.0)


def test_frequency_modulation_and_pushing():
    # S_f = 200 Hz^2/Hz at 1 MHz: L = 200 / (2 * 1e12) = 1e-10, -100 dBc/Hz
    assert model.dbc(model.frequency_modulation(1e6, 200.0)) == pytest.approx(-100.0)
    # 10 MHz/mA and 1 nA/rtHz give S_f = (1e10 * 1e-9)^2 = 100 Hz^2/Hz
    assert model.pushing(1e6, 1e10, 1e-18) == pytest.approx(5e-11)
    assert model.pushing(1e6, -1e10, 1e-18) == pytest.approx(5e-11)


def test_step_gain_and_its_error():
    # -37.7 MHz/mA read from 100 uA either way
    assert model.step_gain(2.8e9 + 3.77e6, 2.8e9 - 3.77e6, 100e-6) == pytest.approx(-37.7e9)
    assert model.step_gain(2.8e9 - 3.77e6, 2.8e9 + 3.77e6, 100e-6) == pytest.approx(37.7e9)
    # a quarter of the reference is 75% short, twice it 100% over, and the sign counts
    assert model.gain_error_pct(-9.4e9, -37.6e9) == pytest.approx(-75.0)
    assert model.gain_error_pct(-75.2e9, -37.6e9) == pytest.approx(100.0)
    assert model.gain_error_pct(37.6e9, -37.6e9) == pytest.approx(-200.0)
    with pytest.raises(model.ModelError):
        model.step_gain(1.0, 2.0, 0.0)
    with pytest.raises(model.ModelError):
        model.gain_error_pct(1e9, 0.0)


# TANK
def test_resonance_of_an_ideal_coil():
    frequencies = np.linspace(2e9, 4e9, 41)
    susceptance = -1 / (2 * np.pi * frequencies * 3e-9)
    assert model.resonance(frequencies, susceptance, 1e-12) == pytest.approx(2.905758e9, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.resonance(frequencies, susceptance, 0.1e-12)


def test_loaded_q_of_a_parallel_tank():
    frequencies = np.linspace(2e9, 4e9, 41)
    susceptance = -1 / (2 * np.pi * frequencies * 3e-9)
    f0 = model.resonance(frequencies, susceptance, 1e-12)
    # omega0 C Rp = 2 pi 2.905758e9 1e-12 500 = 9.1287
    assert model.loaded_q(f0, 1e-12, frequencies, susceptance, 1 / 500) == pytest.approx(9.1287, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.loaded_q(f0, 1e-12, frequencies, susceptance, -1e-3)


def test_noise_factor_and_cycle_average():
    tank = 4 * model.BOLTZMANN * 300 * 2e-3
    assert model.noise_factor(3 * tank, 2e-3, 300 - 273.15) == pytest.approx(4.0)
    phases = modelbench.PHASES
    assert model.cycle_average([5.0] * len(phases), phases) == pytest.approx(5.0)
    # noise only near the zero crossing counts more than noise only near the peak
    near_zero = [1.0 if theta < 0.5 else 0.0 for theta in phases]
    near_peak = [1.0 if theta > 1.0 else 0.0 for theta in phases]
    assert model.cycle_average(near_zero, phases) > 3 * model.cycle_average(near_peak, phases)


def test_cycle_weights_of_the_ideal_tank():
    phases = modelbench.PHASES
    assert model.cycle_weights(phases) == pytest.approx(2 * np.cos(phases) ** 2)
    assert np.mean(model.cycle_weights(phases)) == pytest.approx(1.0)


def test_sensitivity_moves_the_weight_to_the_peak():
    phases = modelbench.PHASES
    near_zero = [1.0 if theta < 0.5 else 0.0 for theta in phases]
    near_peak = [1.0 if theta > 1.0 else 0.0 for theta in phases]
    sine = np.sin
    assert model.cycle_average(near_peak, phases, sine) > 3 * model.cycle_average(near_zero, phases, sine)


@pytest.mark.parametrize("cos_part, sin_part", [(1.0, -0.8), (0.9, 0.3)])
def test_noise_factor_of_a_skewed_sensitivity(cos_part, sin_part):
    # A constant density S = 3 (4kTG) under Gamma = a cos + b sin gives F = (a^2 + b^2)(1 + 3),
    # whatever the sign of b, because the cross term averages out over the cycle.
    phases = modelbench.PHASES
    tank = 4 * model.BOLTZMANN * 300 * 2e-3

    def sensitivity(theta):
        return cos_part * np.cos(theta) + sin_part * np.sin(theta)

    weight = np.mean(model.cycle_weights(phases, sensitivity))
    assert weight == pytest.approx(cos_part ** 2 + sin_part ** 2)
    active = model.cycle_average([3 * tank] * len(phases), phases, sensitivity)
    factor = model.noise_factor(active, 2e-3, 300 - 273.15, weight)
    assert factor == pytest.approx(4 * (cos_part ** 2 + sin_part ** 2))


def test_third_harmonic_keeps_the_quarter_mean():
    phases = modelbench.PHASES
    assert np.mean(model.cycle_weights(phases, lambda theta: np.cos(3 * theta))) == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        model.noise_factor(1e-22, 2e-3, 27, tank_weight=0.0)


def test_flicker_corner_of_a_one_over_f_law():
    frequencies = np.logspace(3, 8, 51)
    thermal = np.full_like(frequencies, 1e-22)
    flicker = 1e-22 * 2e5 / frequencies
    assert model.flicker_corner(frequencies, flicker, thermal) == pytest.approx(2e5, rel=1e-9)
    assert model.flicker_corner(frequencies, flicker * 1e-6, thermal) == frequencies[0]
    with pytest.raises(model.ModelError):
        model.flicker_corner(frequencies, flicker * 1e6, thermal)


# FIGURES
@pytest.mark.parametrize("values", [[-120.0, -110.5], [-110.5, -120.0]])
def test_worst_and_spread_in_both_orders(values):
    assert model.worst(values) == -110.5
    assert model.spread(values) == pytest.approx(9.5)


def test_figures_refuse_empty_input():
    with pytest.raises(model.ModelError):
        model.worst([])
    with pytest.raises(model.ModelError):
        model.spread([-120.0])


def test_figure_of_merit():
    # 120 + 20 log(2400) - 10 log(5) = 180.6145
    assert model.figure_of_merit(-120.0, 2.4e9, 1e6, 5.0) == pytest.approx(180.6145, abs=1e-4)


def test_tuning_point():
    vtunes = [0.2, 0.9, 1.6]
    assert model.tuning_point(vtunes, [2.9e9, 2.8e9, 2.7e9], 2.75e9) == pytest.approx(1.25)
    assert model.tuning_point(vtunes, [2.9e9, 2.8e9, 2.7e9], 2.95e9) is None
    # flat below the knee: the first crossing is taken
    assert model.tuning_point([0.2, 0.4, 0.9], [2.9e9, 2.9e9 + 1e3, 2.8e9], 2.85e9) == pytest.approx(0.65, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.tuning_point(vtunes, [2.7e9, 2.8e9, 2.9e9], 2.75e9)


def test_frequency_error_sign():
    assert model.frequency_error_pct(2.03e9, 2.0e9) == pytest.approx(1.5)
    assert model.frequency_error_pct(2.0e9, 2.03e9) == pytest.approx(-1.4778, abs=1e-4)


# BENCH READERS
def test_admittance_of_a_known_current():
    frequency, amplitude = 2.5e9, 1.4
    time = np.linspace(0, 5 / frequency, 5001)
    omega = 2 * np.pi * frequency
    current = amplitude * (-1.5e-3 * np.sin(omega * time) + omega * 960e-15 * np.cos(omega * time))
    conductance, capacitance = modelbench.admittance(time, current, amplitude, frequency)
    assert conductance == pytest.approx(-1.5e-3, rel=1e-4)
    assert capacitance == pytest.approx(960e-15, rel=1e-4)
    with pytest.raises(modelbench.BenchError):
        modelbench.admittance(time[:1000], current[:1000], amplitude, frequency)


def test_noise_contributions_by_block():
    columns = modelbench.noise_columns(CASES / "noise_contributions.txt")
    parts = modelbench.contributions(columns)
    assert modelbench.grouped(parts, ("xdut.xcore",))[0] == pytest.approx(4e-22 + 1e-22)
    assert modelbench.grouped(parts, ("xdut.xcore",), "flicker")[0] == pytest.approx(1e-24)
    assert modelbench.grouped(parts, ("xdut.xhold",))[0] == pytest.approx(9e-24)
    assert modelbench.grouped(parts, ("rtune_bench",))[0] == pytest.approx(1e-24)
    assert modelbench.poly_resistors_noisy(columns)


def test_silent_poly_resistors_are_caught():
    columns = modelbench.noise_columns(CASES / "noise_silent_resistor.txt")
    assert not modelbench.poly_resistors_noisy(columns)


@pytest.mark.parametrize("name", ["noise_missing.txt", "wave_garbled.txt", "wave_empty.txt"])
def test_missing_or_garbled_noise_output_is_refused(name):
    with pytest.raises(modelbench.BenchError):
        modelbench.noise_columns(CASES / name)


def test_garbled_drive_output_is_refused():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wave_garbled.txt", ["i(vdp)", "i(vdn)"])
