import numpy as np
import pytest

from saklo import measure

STEP = 2e-12


def sine(frequency, amplitude, stop=10e-9, phase=0.3):
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_a_known_sine():
    time, wave = sine(2.4e9, 0.6)
    assert measure.frequency(time, wave) == pytest.approx(2.4e9, rel=1e-4)


def test_swing_is_peak_to_peak():
    time, wave = sine(2.0e9, 0.6)
    swings = measure.cycle_swings(time, wave)
    assert swings == pytest.approx(np.full(10, 1.2), rel=2e-3)
    assert measure.is_steady(swings)


def test_growing_swing_is_not_steady():
    time, wave = sine(2.0e9, 1.0)
    wave = wave * (0.5 + time / time[-1])
    assert not measure.is_steady(measure.cycle_swings(time, wave))


def test_too_few_cycles_is_refused():
    time, wave = sine(2.0e9, 1.0, stop=2e-9)
    with pytest.raises(measure.MeasurementError, match="whole cycles"):
        measure.frequency(time, wave)


def test_falling_crossings_are_not_rising():
    time, wave = sine(1e9, 1.0, stop=3e-9, phase=np.pi / 2)
    rising = measure.crossings(time, wave, 0.0, rising=True)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    assert rising[0] == pytest.approx(0.75e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.25e-9, abs=1e-13)


def test_rail_to_rail_output():
    vdd = 1.8
    time, wave = sine(2e9, 1.0)
    edges = measure.cycle_edges(time, wave, 10)
    full = vdd / 2 + 0.95 * vdd / 2 * np.sign(wave)
    short = vdd / 2 + 0.7 * vdd / 2 * np.sign(wave)
    assert measure.rail_to_rail(time, full, edges, vdd)
    assert not measure.rail_to_rail(time, short, edges, vdd)


def test_rail_to_rail_catches_one_missed_cycle():
    vdd = 1.8
    time, wave = sine(2e9, 1.0)
    edges = measure.cycle_edges(time, wave, 10)
    output = vdd / 2 + 0.95 * vdd / 2 * np.sign(wave)
    stuck = (time > edges[4]) & (time < edges[5])
    output[stuck] = 0.95 * vdd
    assert not measure.rail_to_rail(time, output, edges, vdd)


# BAND COVERAGE

def test_overlap_of_two_bands():
    # band 0: 2.80 to 2.90 GHz, band 1: 2.75 to 2.85 GHz; centres 2.85 and 2.80, overlap 0.05
    overlap = measure.band_overlaps([2.90, 2.85], [2.80, 2.75])
    assert overlap == pytest.approx([100.0])


def test_overlap_picks_the_smallest_in_either_order():
    top = [3.00, 2.92, 2.80]
    bottom = [2.88, 2.80, 2.70]
    overlaps = measure.band_overlaps(top, bottom)
    assert overlaps == pytest.approx([50.0, 0.0], abs=1e-9)
    # the same bands listed with the narrow pair first
    top = [3.00, 2.88, 2.80]
    bottom = [2.88, 2.78, 2.72]
    overlaps = measure.band_overlaps(top, bottom)
    assert overlaps == pytest.approx([0.0, 100 * 0.02 / 0.07], abs=1e-9)


def test_gap_between_bands_is_negative():
    # centres 2.85 and 2.65 GHz, a gap of 0.10 GHz
    overlaps = measure.band_overlaps([2.90, 2.70], [2.80, 2.60])
    assert overlaps == pytest.approx([-50.0])


def test_band_with_wrong_tuning_sign_is_refused():
    with pytest.raises(measure.MeasurementError, match="tuning"):
        measure.band_overlaps([2.80, 2.70], [2.90, 2.60])


def bands_from_capacitance(capacitance, tuning=0.05):
    """Band edges of a tank whose centre frequency is 1/sqrt(C), tuned +-5% in C."""
    capacitance = np.asarray(capacitance, float)
    return 1 / np.sqrt(capacitance * (1 - tuning)), 1 / np.sqrt(capacitance * (1 + tuning))


def test_equal_capacitance_steps_have_no_error():
    f_top, f_bottom = bands_from_capacitance([1.0, 1.1, 1.2, 1.3])
    centres = (f_top + f_bottom) / 2
    # equal steps in C, and yet unequal steps in frequency
    assert np.ptp(np.diff(centres)) > 0.01
    assert measure.step_errors(f_top, f_bottom) == pytest.approx([0, 0, 0], abs=0.2)


def test_step_errors_in_either_order():
    # steps of 0.15 and 0.05 in C against a mean of 0.10
    f_top, f_bottom = bands_from_capacitance([1.0, 1.15, 1.2])
    assert measure.step_errors(f_top, f_bottom) == pytest.approx([50.0, -50.0], abs=0.5)
    f_top, f_bottom = bands_from_capacitance([1.0, 1.05, 1.2])
    assert measure.step_errors(f_top, f_bottom) == pytest.approx([-50.0, 50.0], abs=0.5)


# START-UP

def startup_wave(t_enable=5e-9, rise=4e-9, stop=120e-9, frequency=2.4e9, final=1.0, drift=0.0, chirp=0.0):
    time = np.arange(0, stop, STEP)
    envelope = final * np.clip((time - t_enable) / rise, 0.0, 1.0) * (1 + drift * time / stop)
    phase = 2 * np.pi * frequency * (time + chirp * np.exp(-time / 20e-9) * 20e-9)
    return time, envelope * np.sin(phase)


def test_startup_time_of_a_ramp():
    # linear rise over 4 ns: 90% is reached 3.6 ns after enable
    time, wave = startup_wave()
    assert measure.startup_time(time, wave, 5e-9) == pytest.approx(3.6e-9, abs=0.25e-9)


def test_startup_time_counts_from_enable():
    time, wave = startup_wave(t_enable=10e-9)
    assert measure.startup_time(time, wave, 10e-9) == pytest.approx(3.6e-9, abs=0.25e-9)
    assert measure.startup_time(time, wave, 5e-9) == pytest.approx(8.6e-9, abs=0.25e-9)


def test_startup_takes_the_last_entry():
    time, wave = startup_wave()
    dip = (time > 20e-9) & (time < 22e-9)
    wave[dip] *= 0.5
    assert measure.startup_time(time, wave, 5e-9) == pytest.approx(17e-9, abs=0.5e-9)


def test_startup_refuses_a_rising_envelope():
    time, wave = startup_wave(drift=0.2)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.startup_time(time, wave, 5e-9)


def test_startup_refuses_a_moving_frequency():
    time, wave = startup_wave(chirp=0.2)
    with pytest.raises(measure.MeasurementError, match="frequency"):
        measure.startup_time(time, wave, 5e-9)


def test_startup_refuses_no_oscillation():
    time = np.arange(0, 120e-9, STEP)
    with pytest.raises(measure.MeasurementError):
        measure.startup_time(time, np.zeros_like(time), 5e-9)


def test_startup_against_a_settled_reference():
    # a 20 ns ramp to 1.0 reaches 0.9 at 18 ns, and 0.9 of a 1.05 reference at 18.9 ns
    time, wave = startup_wave(rise=20e-9, stop=150e-9)
    assert measure.startup_time(time, wave, 5e-9) == pytest.approx(18e-9, abs=0.3e-9)
    reference = (1.05, 2.4e9)
    assert measure.startup_time(time, wave, 5e-9, reference=reference) == pytest.approx(18.9e-9, abs=0.3e-9)


def test_startup_refuses_a_run_short_of_the_reference():
    time, wave = startup_wave()
    with pytest.raises(measure.MeasurementError, match="below 90%"):
        measure.startup_time(time, wave, 5e-9, reference=(1.2, 2.4e9))


def test_startup_refuses_a_frequency_off_the_reference():
    time, wave = startup_wave()
    with pytest.raises(measure.MeasurementError, match="frequency"):
        measure.startup_time(time, wave, 5e-9, reference=(1.0, 2.4e9 * 1.01))


# HOPPING

def test_cycle_frequencies_follow_a_frequency_step():
    time = np.arange(0, 40e-9, STEP)
    frequency = np.where(time < 20e-9, 2.4e9, 2.3e9)
    wave = np.sin(2 * np.pi * np.cumsum(frequency) * STEP)
    times, freqs = measure.cycle_frequencies(time, wave)
    assert freqs[times < 18e-9] == pytest.approx(2.4e9, rel=1e-3)
    assert freqs[times > 22e-9] == pytest.approx(2.3e9, rel=1e-3)


def test_settling_of_an_exponential():
    times = np.linspace(0, 100e-9, 10001)
    values = 1.0 + 0.5 * np.exp(-(times - 10e-9).clip(0) / 10e-9)
    # 0.5 exp(-t/10 ns) falls to 1e-3 at 10 ns * ln(500) = 62.1 ns after the step
    settle = measure.settling_time(times, values, 10e-9, 1.0, 1e-3)
    assert settle == pytest.approx(10e-9 * np.log(500), rel=1e-3)


def test_settling_of_a_falling_step_has_the_same_time():
    times = np.linspace(0, 100e-9, 10001)
    values = 1.0 - 0.5 * np.exp(-(times - 10e-9).clip(0) / 10e-9)
    assert measure.settling_time(times, values, 10e-9, 1.0, 1e-3) == pytest.approx(62.15e-9, rel=1e-3)


def test_settling_that_never_ends_is_refused():
    times = np.linspace(0, 100e-9, 1001)
    values = 1.0 + 0.5 * np.exp(-times / 1e-6)
    with pytest.raises(measure.MeasurementError, match="still outside"):
        measure.settling_time(times, values, 0.0, 1.0, 1e-3)


# BUFFER OUTPUTS AFTER START-UP

def buffer_outputs(vdd=1.8, full_from=20e-9, gap=None):
    """Outputs that swing 30% to 70% of vdd until full_from, then 5% to 95%."""
    time, wave = sine(2e9, 1.0, stop=60e-9)
    depth = np.where(time < full_from, 0.4, 0.9)
    if gap is not None:
        depth = np.where((time > gap[0]) & (time < gap[1]), 0.4, depth)
    edges = measure.crossings(time, wave, 0.0, rising=True)
    outputs = [vdd / 2 + sign * depth * vdd / 2 * np.sign(wave) for sign in (1, -1)]
    return time, outputs, edges


def test_rail_to_rail_start_of_a_growing_output():
    time, outputs, edges = buffer_outputs()
    start = measure.rail_to_rail_start(time, outputs, edges, 1.8)
    # the cycle that holds 20 ns already passes both levels after 20 ns
    assert start == pytest.approx(edges[edges < 20e-9][-1], abs=1e-12)
    assert 19.5e-9 < start < 20e-9


def test_rail_to_rail_start_follows_a_late_gap():
    time, outputs, edges = buffer_outputs(gap=(40e-9, 41e-9))
    start = measure.rail_to_rail_start(time, outputs, edges, 1.8)
    assert start == pytest.approx(edges[edges < 41e-9][-1], abs=1e-12)


def test_rail_to_rail_start_needs_every_output():
    time, outputs, edges = buffer_outputs()
    _, short, _ = buffer_outputs(full_from=30e-9)
    expected = edges[edges < 30e-9][-1]
    assert measure.rail_to_rail_start(time, [outputs[0], short[1]], edges, 1.8) == pytest.approx(expected)
    assert measure.rail_to_rail_start(time, [short[0], outputs[1]], edges, 1.8) == pytest.approx(expected)


def test_rail_to_rail_start_refuses_a_short_last_cycle():
    time, outputs, edges = buffer_outputs(full_from=1.0)
    with pytest.raises(measure.MeasurementError, match="last cycle"):
        measure.rail_to_rail_start(time, outputs, edges, 1.8)


# TIME MEAN
def test_time_mean_ignores_crowded_samples():
    # A square wave sampled ten times as densely in its high half still has a mean of 0.5.
    high = np.linspace(0.0, 0.5, 501)
    low = np.linspace(0.5, 1.0, 51)[1:]
    time = np.concatenate((high, low))
    values = np.where(time < 0.5, 1.0, 0.0)
    assert np.mean(values) > 0.8
    assert measure.time_mean(time, values, 0.0, 1.0) == pytest.approx(0.5, abs=0.01)


def test_time_mean_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.time_mean(time, 2 * time, 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(measure.MeasurementError):
        measure.time_mean(time, time, 2.0, 4.0)
    with pytest.raises(measure.MeasurementError):
        measure.time_mean(time, time, 2.0, 1.0)


# SUPPLY PUSHING

def stepped_sine(first, second, cycles_second, stop=20e-9):
    """A sine at `first` that ends with `cycles_second` whole cycles at `second`, phase continuous."""
    time = np.arange(0, stop, STEP / 4)
    switch = stop - (cycles_second + 0.5) / second
    phase = np.where(time < switch, first * time, first * switch + second * (time - switch))
    return time, np.sin(2 * np.pi * phase + 0.3)


def test_window_frequencies_are_late_then_early():
    time, wave = stepped_sine(2.4e9, 2.5e9, 10.5)
    late, early = measure.window_frequencies(time, wave, 10)
    assert late == pytest.approx(2.5e9, rel=1e-6)
    assert early == pytest.approx(2.4e9, rel=5e-3)


def test_window_frequencies_need_both_windows():
    time, wave = sine(2.0e9, 1.0, stop=8e-9)
    with pytest.raises(measure.MeasurementError, match="whole cycles"):
        measure.window_frequencies(time, wave, 10)


def test_pushing_of_a_known_slope():
    supplies = [1.785, 1.8, 1.815]
    slope = -25e6
    frequencies = []
    for vdd in supplies:
        time, wave = sine(2.5e9 + slope * (vdd - 1.8), 0.8, stop=10e-9)
        frequencies.append(measure.window_frequencies(time, wave, 10)[0])
    assert measure.supply_pushing(supplies, frequencies) == pytest.approx(slope, rel=0.02)


def test_pushing_of_two_points_in_either_order():
    assert measure.supply_pushing([1.62, 1.65], [2.000e9, 2.0003e9]) == pytest.approx(10e6)
    assert measure.supply_pushing([1.65, 1.62], [2.0003e9, 2.000e9]) == pytest.approx(10e6)
    assert measure.supply_pushing([1.95, 1.98], [2.0003e9, 2.000e9]) == pytest.approx(-10e6)


def test_pushing_fits_a_line_through_three_points():
    # The middle point lies 30 kHz off the line, which moves the intercept but not the slope.
    assert measure.supply_pushing([1.785, 1.8, 1.815], [2.0e9, 2.00033e9, 2.0006e9]) == pytest.approx(20e6)


def test_pushing_refuses_bad_inputs():
    with pytest.raises(measure.MeasurementError, match="two different supplies"):
        measure.supply_pushing([1.8, 1.8], [2.0e9, 2.1e9])
    with pytest.raises(measure.MeasurementError, match="two different supplies"):
        measure.supply_pushing([1.8], [2.0e9])
    with pytest.raises(measure.MeasurementError, match="not a finite number"):
        measure.supply_pushing([1.785, 1.815], [2.0e9, float("nan")])
    with pytest.raises(measure.MeasurementError, match="2 supplies against 3 frequencies"):
        measure.supply_pushing([1.785, 1.815], [2.0e9, 2.1e9, 2.2e9])
