import shutil
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from saklo import isf, measure
from saklo.waveform import read_wrdata

FREQUENCY = 2.5e9
OMEGA = 2 * np.pi * FREQUENCY
STEP = 4e-12


def sine(phase=0.3, stop=10e-9):
    time = np.arange(0, stop, STEP)
    return time, np.sin(OMEGA * time + phase)


# ZERO CROSSINGS AND PHASE

def test_crossings_hold_to_a_femtosecond_on_a_curved_edge():
    # sin x - 0.6 sin^2 x is zero exactly at x = n pi and bends there, which costs a linear
    # interpolation up to 27 fs at this step.
    time = np.arange(0, 4e-9, STEP)
    x = OMEGA * time + 0.3
    times, direction = isf.crossings(time, np.sin(x) - 0.6 * np.sin(x) ** 2)
    order = np.arange(1, len(times) + 1)
    assert times == pytest.approx((order * np.pi - 0.3) / OMEGA, abs=1e-15)
    assert list(direction) == [1 if n % 2 == 0 else -1 for n in order]


def test_phase_at_and_time_at_phase_are_inverse():
    time, wave = sine()
    t = 3.1e-9
    theta = isf.phase_at(time, wave, t)
    assert theta == pytest.approx((OMEGA * t + 0.3) % (2 * np.pi), abs=1e-6)
    assert isf.time_at_phase(time, wave, theta, 3e-9) == pytest.approx(t, abs=1e-16)

    peak = isf.time_at_phase(time, wave, np.pi / 2, t)
    assert peak > t and np.sin(OMEGA * peak + 0.3) == pytest.approx(1, abs=1e-9)


def test_phase_outside_the_crossings_is_refused():
    time, wave = sine()
    with pytest.raises(isf.InjectionError, match="outside"):
        isf.phase_at(time, wave, 0.1e-9)
    with pytest.raises(isf.InjectionError, match="outside"):
        isf.phase_at(time, wave, time[-1])
    with pytest.raises(isf.InjectionError, match="no whole cycle"):
        isf.time_at_phase(time, wave, 1.0, time[-1] - 0.2e-9)


# PHASE SHIFT

def test_earlier_crossings_are_a_phase_advance():
    time, reference = sine()
    early = np.sin(OMEGA * (time + 1e-12) + 0.3)
    shift, scatter = isf.phase_shift(time, reference, time, early, 2e-9, 9e-9)
    assert shift == pytest.approx(OMEGA * 1e-12, abs=1e-7)
    assert scatter < 1e-7
    late = np.sin(OMEGA * (time - 1e-12) + 0.3)
    assert isf.phase_shift(time, reference, time, late, 2e-9, 9e-9)[0] == pytest.approx(-OMEGA * 1e-12, abs=1e-7)


def test_phase_step_shows_only_after_it():
    time, reference = sine()
    stepped = np.sin(OMEGA * time + 0.3 + 0.05 * (time > 4e-9))
    assert isf.phase_shift(time, reference, time, stepped, 5e-9, 9e-9)[0] == pytest.approx(0.05, abs=1e-7)
    assert isf.phase_shift(time, reference, time, stepped, 0, 3.9e-9)[0] == pytest.approx(0, abs=1e-7)


def test_phase_shift_refusals():
    time, reference = sine()
    with pytest.raises(isf.InjectionError, match="only 3 paired"):
        isf.phase_shift(time, reference, time, reference, 2.01e-9, 2.59e-9)
    with pytest.raises(isf.InjectionError, match="paired with a falling"):
        isf.phase_shift(time, reference, time, -reference, 2e-9, 9e-9)
    drift = 2 * np.pi * 0.3 * np.clip((time - 2e-9) / 6e-9, 0, 1)
    with pytest.raises(isf.InjectionError, match="beyond a quarter"):
        isf.phase_shift(time, reference, time, np.sin(OMEGA * time + 0.3 + drift), 8.5e-9, 10e-9)
    with pytest.raises(isf.InjectionError, match="ends before"):
        isf.phase_shift(time, reference, time, reference, 5e-9, 2e-9)


GOOD = sine()
BAD = [
    ("missing", None, None),
    ("empty", [], []),
    ("short", GOOD[0][:3], GOOD[1][:3]),
    ("garbled", ["0", "1e-12", "x", "3e-12"], [0.0, 1.0, 0.0, -1.0]),
    ("nan", GOOD[0], np.where(GOOD[0] > 5e-9, np.nan, GOOD[1])),
    ("backwards", GOOD[0][::-1], GOOD[1]),
    ("unequal", GOOD[0], GOOD[1][:-1]),
    ("flat", GOOD[0], np.full(len(GOOD[0]), 0.5)),
]


@pytest.mark.parametrize("label, time, signal", BAD, ids=[case[0] for case in BAD])
def test_bad_waveforms_are_refused_everywhere(label, time, signal):
    calls = [
        lambda: isf.crossings(time, signal),
        lambda: isf.phase_at(time, signal, 3e-9),
        lambda: isf.time_at_phase(time, signal, 1.0, 3e-9),
        lambda: isf.phase_shift(*GOOD, time, signal, 2e-9, 9e-9),
        lambda: isf.phase_shift(time, signal, *GOOD, 2e-9, 9e-9),
        lambda: isf.amplitude_response(*GOOD, time, signal, 2e-9, 9e-9),
    ]
    for call in calls:
        with pytest.raises(isf.InjectionError):
            call()


# FOURIER FIT

def test_fit_recovers_a_series_in_any_order():
    series = {"c0": 0.05, "c1": 0.9, "s1": -0.3, "c3": 0.04, "s3": -0.02}
    thetas = np.arange(12) * np.pi / 6 + 0.1
    values = isf.gamma(series, thetas)
    for order in (np.arange(12), np.arange(12)[::-1], np.random.default_rng(1).permutation(12)):
        assert isf.fit(thetas[order], values[order], (0, 1, 3)) == pytest.approx(series, abs=1e-12)


def test_gamma_keeps_cosine_and_sine_apart():
    assert isf.gamma({"c1": 1.0, "s1": 0.0}, 0.0) == pytest.approx(1)
    assert isf.gamma({"c1": 0.0, "s1": 1.0}, np.pi / 2) == pytest.approx(1)
    assert isf.gamma({"c1": 1.0, "s1": -0.5}, np.array([0, np.pi / 2])) == pytest.approx([1, -0.5])


def test_fit_refusals():
    with pytest.raises(isf.InjectionError, match="2 samples for 3"):
        isf.fit([0, 1], [1, 0.5], (0, 1))
    with pytest.raises(isf.InjectionError, match="do not determine"):
        isf.fit([0.3, 0.3 + np.pi, 0.3, 0.3 + np.pi], [1, -1, 1, -1])
    with pytest.raises(isf.InjectionError, match="nan"):
        isf.fit([0, 1, 2], [1, np.nan, 0])
    with pytest.raises(isf.InjectionError):
        isf.gamma({}, 0.0)
    with pytest.raises(isf.InjectionError, match="not a Fourier"):
        isf.gamma({"x1": 1.0}, 0.0)


# AMPLITUDE RESPONSE

def decaying(time, kick, size, tau, slope):
    """A sine whose amplitude steps by `size` at the kick and relaxes, pulling the frequency by `slope`."""
    deviation = np.where(time > kick, size * np.exp(-(time - kick) / tau), 0)
    frequency = FREQUENCY + slope * deviation
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return (1 + deviation) * np.sin(phase + 0.3)


def test_amplitude_response_of_a_known_decay():
    time, reference = sine(stop=16e-9)
    perturbed = decaying(time, 4e-9, 0.02, 1.5e-9, -20e6)
    response = isf.amplitude_response(time, reference, time, perturbed, 4.2e-9, 10e-9)
    assert len(response.da) >= 12 and response.da[0] > 0
    assert response.dfda == pytest.approx(-20e6, rel=0.01)
    assert response.tau == pytest.approx(1.5e-9, rel=0.01)


def test_amplitude_response_refusals():
    time, reference = sine(stop=16e-9)
    perturbed = decaying(time, 4e-9, 0.02, 1.5e-9, -20e6)
    with pytest.raises(isf.InjectionError, match="whole cycles"):
        isf.amplitude_response(time, reference, time, perturbed, 4.2e-9, 5.6e-9)
    with pytest.raises(isf.InjectionError, match="decay"):
        isf.amplitude_response(time, reference, time, 1.01 * reference, 4.2e-9, 10e-9)
    growing = decaying(time, 4e-9, 0.002, -3e-9, -20e6)
    with pytest.raises(isf.InjectionError, match="decay"):
        isf.amplitude_response(time, reference, time, growing, 4.2e-9, 10e-9)


# INJECTION SOURCE

def corners(line):
    name, first, second, pwl = line.split(maxsplit=3)
    assert pwl.startswith("pwl(") and pwl.endswith(")")
    numbers = np.array(pwl[4:-1].split(), float)
    return name, first, second, numbers[0::2], numbers[1::2]


def test_pulse_source_carries_its_charge():
    name, first, second, time, current = corners(isf.pulse_source("kick", "p", "n", [1e-9, 3e-9], 30e-15, 16e-12))
    assert (name, first, second) == ("ikick", "n", "p")
    assert np.all(np.diff(time) > 0)
    assert np.trapezoid(current, time) == pytest.approx(60e-15, rel=1e-9)
    assert np.trapezoid(current[time <= 2e-9], time[time <= 2e-9]) == pytest.approx(30e-15, rel=1e-9)
    assert time[current > 0] == pytest.approx([1e-9, 3e-9])
    assert current.max() == pytest.approx(2 * 30e-15 / 16e-12)

    quiet = corners(isf.pulse_source("kick", "p", "n", [1e-9, 3e-9], 0.0, 16e-12))
    assert list(quiet[3]) == list(time) and not np.any(quiet[4])
    pulled = corners(isf.pulse_source("kick", "p", "n", [1e-9, 3e-9], -30e-15, 16e-12))
    assert np.trapezoid(pulled[4], pulled[3]) == pytest.approx(-60e-15, rel=1e-9)


def test_pulse_source_refusals():
    for centres, charge, width in [([1e-9], 1e-15, 0), ([1e-9, 1.01e-9], 1e-15, 16e-12), ([5e-12], 1e-15, 16e-12),
                                   ([], 1e-15, 16e-12), ([1e-9], np.nan, 16e-12)]:
        with pytest.raises(isf.InjectionError):
            isf.pulse_source("kick", "p", "n", centres, charge, width)


def ngspice(folder, name, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    wave = read_wrdata(folder / f"{name}.txt", ["v(p,n)"])
    return wave["time"], wave["v(p,n)"]


CHARGED = """\
Pulse source into a floating capacitor
c1 p n 1p
rp p 0 1g
rn n 0 1g
{source}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 1n
wrdata {name}.txt v(p,n)
.endc
.end
"""


def test_pulse_source_raises_the_plus_node_in_ngspice(tmp_path):
    source = isf.pulse_source("ikick", "p", "n", [0.5e-9], 10e-15, 16e-12)
    _, voltage = ngspice(tmp_path, "charged", CHARGED.format(source=source, name="charged"))
    assert voltage[-1] == pytest.approx(10e-15 / 1e-12, rel=0.01)


# VAN DER POL OSCILLATOR

INDUCTANCE = 3e-9
CAPACITANCE = 1.35e-12
TANK = 1e-3                  # tank conductance (S)
GAIN = 2e-3                  # g1 of the cubic (S)
CUBIC = 4e-3 / 3             # g3 of the cubic (S/V^2)
NET = GAIN - TANK
AMPLITUDE = np.sqrt(4 * NET / (3 * CUBIC))
TAU = CAPACITANCE / NET
VARYING = 0.04               # k of C(v) = C0 (1 + k v^2) (1/V^2)
SPICE_STEP = 2e-12
STOP = 20e-9
SETTLE = 5e-9
SHARE = 0.02                 # injected charge against C A
WIDTH = 16e-12
PHASES = np.arange(8) * np.pi / 4

OSCILLATOR = """\
Van der Pol oscillator near 2.5 GHz
l1 p n {inductance} ic={current}
r1 p n {resistance}
* ngspice takes |v|^3 for v^3, v**3 and pow(v, 3), so the cube is written as a product.
bcubic p n i={cubic}*v(p,n)*v(p,n)*v(p,n)-{gain}*v(p,n)
c1 p n {capacitance}
{varying}
vground n 0 0
{source}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The default eight decimals would round the sample times to 0.1 fs.
set numdgt=12
tran {step} {stop} 0 {step} uic
wrdata {name}.txt v(p,n)
.endc
.end
"""


def oscillate(folder, name, k, source=""):
    # The charge C0 k v^3 / 3 goes through ddt, so the capacitor conserves charge.
    varying = f"bcharge p n i=ddt({CAPACITANCE * k / 3}*v(p,n)*v(p,n)*v(p,n))" if k else ""

    # start at a rising zero crossing of the settled amplitude
    large_signal = CAPACITANCE * (1 + k * AMPLITUDE ** 2 / 4)
    current = -AMPLITUDE * np.sqrt(large_signal / INDUCTANCE)
    text = OSCILLATOR.format(inductance=INDUCTANCE, current=current,
                             resistance=1 / TANK, cubic=CUBIC, gain=GAIN, capacitance=CAPACITANCE,
                             varying=varying, source=source, step=SPICE_STEP, stop=STOP, name=name)
    time, voltage = ngspice(folder, name, text)
    assert time[-1] == pytest.approx(STOP)
    assert len(time) < 1.5 * STOP / SPICE_STEP
    return time, voltage


def kicked(folder, k):
    """Reference run, then a kicked run and its zero-charge twin at every phase."""
    reference = oscillate(folder, "reference", k)
    assert measure.is_steady(measure.cycle_swings(*reference, 36), 0.001)
    amplitude = measure.cycle_swings(*reference, 10).mean() / 2
    charge = SHARE * CAPACITANCE * amplitude
    result = SimpleNamespace(amplitude=amplitude, omega=2 * np.pi * measure.frequency(*reference),
                             thetas=[], gammas=[], scatters=[], floors=[])
    for index, theta in enumerate(PHASES):
        centre = isf.time_at_phase(*reference, theta, SETTLE)
        kick = oscillate(folder, f"kick{index}", k, isf.pulse_source("ikick", "p", "n", [centre], charge, WIDTH))
        twin = oscillate(folder, f"twin{index}", k, isf.pulse_source("ikick", "p", "n", [centre], 0.0, WIDTH))

        # The twin takes the kick's breakpoints, so it is the reference of the shift.
        shift, scatter = isf.phase_shift(*twin, *kick, centre + 6 * TAU, STOP)
        result.floors.append(isf.phase_shift(*reference, *twin, centre + 6 * TAU, STOP)[0])
        result.thetas.append(isf.phase_at(*reference, centre))
        result.gammas.append(shift / SHARE)
        result.scatters.append(scatter)
        if np.isclose(theta, np.pi / 2):
            result.response = isf.amplitude_response(*twin, *kick, centre + WIDTH, centre + 4 * TAU)
    result.thetas, result.gammas = np.array(result.thetas), np.array(result.gammas)
    return result


@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    return kicked(tmp_path_factory.mktemp("linear"), 0.0)


@pytest.fixture(scope="module")
def varying(tmp_path_factory):
    return kicked(tmp_path_factory.mktemp("varying"), VARYING)


def test_linear_tank_has_a_cosine_sensitivity(linear):
    coefficients = isf.fit(linear.thetas, linear.gammas)
    assert coefficients["c1"] == pytest.approx(1, abs=0.03)
    assert abs(coefficients["s1"]) < 0.03
    assert np.max(np.abs(linear.gammas - np.cos(linear.thetas))) < 0.05


def test_numerical_floor_is_far_below_the_shift(linear):
    assert np.max(np.abs(linear.floors)) < 0.005 * SHARE
    assert np.max(linear.scatters) < 1e-3 * SHARE


def test_varying_capacitor_adds_a_negative_sine_part(linear, varying):
    coefficients = isf.fit(varying.thetas, varying.gammas)
    predicted = -varying.omega * CAPACITANCE * VARYING * varying.amplitude ** 2 / (4 * NET)
    assert coefficients["s1"] < 0
    assert coefficients["c1"] == pytest.approx(1, abs=0.03)

    # The cubic's harmonics also give the linear tank a small sine part, so the capacitor's share is
    # the difference. The formula drops terms of order k A^2, the largest being the 3 k A^2 / 4 (3%)
    # that the capacitor adds to the amplitude time constant, so 5% is allowed.
    own = coefficients["s1"] - isf.fit(linear.thetas, linear.gammas)["s1"]
    assert own == pytest.approx(predicted, rel=0.05)


def test_varying_capacitor_pulls_the_frequency_with_amplitude(linear, varying):
    predicted = -varying.omega * VARYING * varying.amplitude / (4 * 2 * np.pi)

    # The linear tank's own df/dA (about a tenth of this one) is taken off as for the sine part. The
    # formula drops the k A^2 / 4 (1%) of the large-signal capacitance, and the capacitor adds
    # 3 k A^2 / 4 (3%) to the amplitude time constant.
    assert varying.response.dfda < 0
    assert varying.response.dfda - linear.response.dfda == pytest.approx(predicted, rel=0.03)
    assert varying.response.tau == pytest.approx(TAU, rel=0.05)
