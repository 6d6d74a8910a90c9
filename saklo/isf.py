import math
import re
import warnings
from dataclasses import dataclass

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit


class InjectionError(Exception):
    """An input from which a sensitivity cannot be taken."""


# INPUT CHECKS

def _samples(time, signal):
    if time is None or signal is None:
        raise InjectionError("the waveform is missing")
    try:
        time = np.asarray(time, dtype=float)
        signal = np.asarray(signal, dtype=float)
    except (TypeError, ValueError):
        raise InjectionError("the waveform is not a pair of number arrays") from None
    if time.ndim != 1 or signal.ndim != 1:
        raise InjectionError("time and signal must be one-dimensional")
    if len(time) != len(signal):
        raise InjectionError(f"{len(time)} time points against {len(signal)} signal values")
    if len(time) < 4:
        raise InjectionError(f"only {len(time)} samples, at least 4 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise InjectionError("the waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise InjectionError("time does not increase")
    return time, signal


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise InjectionError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise InjectionError(f"{name} is not finite")
    return value


def _window(start, stop):
    start, stop = _number(start, "start"), _number(stop, "stop")
    if stop <= start:
        raise InjectionError("the window ends before it starts")
    return start, stop


# ZERO CROSSINGS

def crossings(time, signal):
    """Times of every zero crossing and their direction (+1 rising, -1 falling).

    Each time is the root of the cubic through the four samples around the sign change, found by
    bisection inside the bracketing step.
    """
    time, signal = _samples(time, signal)
    above = signal > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) < 2:
        raise InjectionError(f"the signal does not oscillate ({len(index)} zero crossings)")
    direction = np.where(above[index + 1], 1, -1)

    first = np.clip(index - 1, 0, len(time) - 4)
    rows = first[:, None] + np.arange(4)
    step = time[index + 1] - time[index]
    x = (time[rows] - time[index][:, None]) / step[:, None]
    coefficients = np.linalg.solve(x[..., None] ** np.arange(4), signal[rows][..., None])[..., 0]

    # Bisection keeps the root inside its step, where a Newton step could leave it.
    low, high = np.zeros(len(index)), np.ones(len(index))
    for _ in range(50):
        middle = (low + high) / 2
        powers = middle[:, None] ** np.arange(4)
        positive = direction * np.sum(coefficients * powers, axis=1) > 0
        high = np.where(positive, middle, high)
        low = np.where(positive, low, middle)
    return time[index] + step * (low + high) / 2, direction


def _rising(time, signal):
    times, direction = crossings(time, signal)
    rising = times[direction > 0]
    if len(rising) < 2:
        raise InjectionError("the signal holds no whole cycle")
    return rising


def phase_at(time, signal, t):
    """Phase in [0, 2 pi) at time t, counted from the rising crossing before it."""
    rising = _rising(time, signal)
    t = _number(t, "t")
    if t < rising[0] or t >= rising[-1]:
        raise InjectionError(f"t = {t:.6g} s is outside the rising crossings "
                             f"({rising[0]:.6g} to {rising[-1]:.6g} s)")
    cycle = np.searchsorted(rising, t, side="right") - 1
    theta = 2 * np.pi * (t - rising[cycle]) / (rising[cycle + 1] - rising[cycle])
    return float(theta % (2 * np.pi))


def time_at_phase(time, signal, theta, after):
    """First time later than `after` at which the oscillation is at phase theta."""
    rising = _rising(time, signal)
    fraction = _number(theta, "theta") % (2 * np.pi) / (2 * np.pi)
    after = _number(after, "after")
    candidates = rising[:-1] + fraction * np.diff(rising)
    later = candidates[candidates > after]
    if len(later) == 0:
        raise InjectionError(f"no whole cycle reaches phase {theta:.4g} rad after {after:.6g} s")
    return float(later[0])


# INJECTION SOURCE

def pulse_source(name, plus, minus, centres, charge, width):
    """SPICE line of a PWL current source with one triangular pulse per centre.

    Each pulse carries `charge` into `plus` and out of `minus`. A zero charge keeps every corner,
    so a quiet twin deck takes the same breakpoints as the kicked one. A name without the leading
    'i' of a current source gets one.
    """
    charge, width = _number(charge, "charge"), _number(width, "width")
    if width <= 0:
        raise InjectionError("the pulse width must be positive")
    try:
        centres = np.atleast_1d(np.asarray(centres, dtype=float))
    except (TypeError, ValueError):
        raise InjectionError("the pulse centres are not numbers") from None
    if centres.ndim != 1 or len(centres) == 0 or not np.all(np.isfinite(centres)):
        raise InjectionError("the pulse centres must be a non-empty list of finite times")
    if centres[0] - width / 2 < 0:
        raise InjectionError("the first pulse starts before time zero")
    if np.any(np.diff(centres) < width):
        raise InjectionError("the pulses overlap or are out of order")
    name, plus, minus = str(name), str(plus), str(minus)
    if not name or not plus or not minus or any(" " in text for text in (name, plus, minus)):
        raise InjectionError("the source name and nodes must be single words")
    if name[0].lower() != "i":
        name = "i" + name

    peak = 2 * charge / width
    corners = [(0.0, 0.0)]
    for centre in centres:
        for t, value in ((centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)):
            if t > corners[-1][0]:
                corners.append((t, value))
    points = " ".join(f"{t:.15g} {value:.15g}" for t, value in corners)

    # ngspice drives a source's current from its first node through it to its second one.
    return f"{name} {minus} {plus} pwl({points})"


# PHASE SHIFT

def _pairs(reference_time, reference, time, perturbed, start, stop):
    start, stop = _window(start, stop)
    reference_times, reference_direction = crossings(reference_time, reference)
    perturbed_times, perturbed_direction = crossings(time, perturbed)
    count = min(len(reference_times), len(perturbed_times))
    inside = np.nonzero((reference_times[:count] >= start) & (reference_times[:count] <= stop))[0]
    if len(inside) < 4:
        raise InjectionError(f"only {len(inside)} paired crossings in the window, at least 4 are needed")
    if np.any(reference_direction[inside] != perturbed_direction[inside]):
        raise InjectionError("a rising crossing is paired with a falling one")

    rising = reference_times[inside][reference_direction[inside] > 0]
    if len(rising) < 2:
        raise InjectionError("the window holds no whole reference cycle")
    period = (rising[-1] - rising[0]) / (len(rising) - 1)
    lag = reference_times[inside] - perturbed_times[inside]
    if np.any(np.abs(lag) > period / 4):
        raise InjectionError(f"a crossing moved by {np.max(np.abs(lag)) / period:.2f} of a period, "
                             "beyond a quarter")
    return reference_times[inside], perturbed_times[inside], reference_direction[inside], period


def phase_shift(reference_time, reference, time, perturbed, start, stop):
    """Mean phase advance (rad) of the perturbed run over the crossings in [start, stop], and its scatter.

    Crossings are paired in order from the start of both runs, so the runs must begin alike (the
    reference and a kicked copy of one deck do).
    """
    reference_times, perturbed_times, _, period = _pairs(reference_time, reference, time, perturbed,
                                                        start, stop)
    advance = 2 * np.pi / period * (reference_times - perturbed_times)
    return float(np.mean(advance)), float(np.std(advance))


# FOURIER FIT

def _terms(harmonics):
    try:
        orders = [int(order) for order in harmonics]
    except (TypeError, ValueError):
        raise InjectionError("the harmonics must be whole numbers") from None
    if not orders or min(orders) < 0 or len(set(orders)) != len(orders):
        raise InjectionError("the harmonics must be distinct and not negative")
    terms = []
    for order in sorted(orders):
        terms += [("c", order)] if order == 0 else [("c", order), ("s", order)]
    return terms


def _basis(kind, order, theta):
    return np.cos(order * theta) if kind == "c" else np.sin(order * theta)


def fit(thetas, values, harmonics=(1,)):
    """Least-squares Fourier coefficients of Gamma from samples at known phases."""
    try:
        thetas = np.asarray(thetas, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise InjectionError("the phases and values must be numbers") from None
    if thetas.ndim != 1 or thetas.shape != values.shape:
        raise InjectionError("the phases and values must be two lists of one length")
    if not (np.all(np.isfinite(thetas)) and np.all(np.isfinite(values))):
        raise InjectionError("the phases or values hold nan or inf")
    terms = _terms(harmonics)
    if len(thetas) < len(terms):
        raise InjectionError(f"{len(thetas)} samples for {len(terms)} coefficients")

    matrix = np.column_stack([_basis(kind, order, thetas) for kind, order in terms])
    singular = np.linalg.svd(matrix, compute_uv=False)
    if singular[-1] < 1e-6 * singular[0]:
        raise InjectionError("the phases do not determine the coefficients")
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return {f"{kind}{order}": float(value) for (kind, order), value in zip(terms, solution)}


def gamma(coefficients, theta):
    """Gamma(theta) from a dict of Fourier coefficients (c0, c1, s1, ...)."""
    if not isinstance(coefficients, dict) or not coefficients:
        raise InjectionError("no Fourier coefficients")
    try:
        angle = np.asarray(theta, dtype=float)
    except (TypeError, ValueError):
        raise InjectionError("theta is not a number") from None
    if not np.all(np.isfinite(angle)):
        raise InjectionError("theta is not finite")
    total = np.zeros_like(angle)
    for key, value in coefficients.items():
        match = re.fullmatch(r"([cs])(\d+)", str(key))
        if not match or key == "s0":
            raise InjectionError(f"'{key}' is not a Fourier coefficient")
        total = total + _number(value, key) * _basis(match[1], int(match[2]), angle)
    return float(total) if total.ndim == 0 else total


# AMPLITUDE RESPONSE

@dataclass
class AmplitudeResponse:
    times: np.ndarray  # middle of each reference cycle (s)
    da: np.ndarray     # amplitude deviation (V)
    df: np.ndarray     # frequency deviation (Hz)
    dfda: float        # slope of df against dA (Hz/V)
    tau: float         # time constant of dA (s)


def _swing(time, signal, start, stop):
    """Peak-to-peak between two times, each extreme refined by a parabola through three samples."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 3:
        raise InjectionError("a cycle holds fewer than three samples")
    extremes = []
    for index in (inside[np.argmax(signal[inside])], inside[np.argmin(signal[inside])]):
        middle = int(np.clip(index, 1, len(time) - 2))
        x = time[middle - 1:middle + 2] - time[middle]
        a, b, c = np.polyfit(x / (x[2] - x[0]), signal[middle - 1:middle + 2], 2)
        extremes.append(c - b * b / (4 * a) if a != 0 else signal[index])
    return extremes[0] - extremes[1]


def amplitude_response(reference_time, reference, time, perturbed, start, stop):
    """Per-cycle amplitude and frequency deviation after a kick, with df/dA and the decay time of dA."""
    reference_time, reference = _samples(reference_time, reference)
    time, perturbed = _samples(time, perturbed)
    reference_times, perturbed_times, direction, _ = _pairs(reference_time, reference, time, perturbed,
                                                           start, stop)
    reference_edges = reference_times[direction > 0]
    perturbed_edges = perturbed_times[direction > 0]
    if len(reference_edges) < 5:
        raise InjectionError(f"only {len(reference_edges) - 1} whole cycles in the window, at least 4 are needed")

    da, df = [], []
    for k in range(len(reference_edges) - 1):
        reference_swing = _swing(reference_time, reference, reference_edges[k], reference_edges[k + 1])
        perturbed_swing = _swing(time, perturbed, perturbed_edges[k], perturbed_edges[k + 1])
        da.append((perturbed_swing - reference_swing) / 2)
        df.append(1 / (perturbed_edges[k + 1] - perturbed_edges[k])
                  - 1 / (reference_edges[k + 1] - reference_edges[k]))
    times = (reference_edges[:-1] + reference_edges[1:]) / 2
    da, df = np.array(da), np.array(df)
    if np.ptp(da) == 0:
        raise InjectionError("the amplitude deviation does not decay (it holds constant)")
    dfda = float(np.polyfit(da, df, 1)[0])

    # Fit in units of the window, started from a log-linear fit of the points of the largest one's sign.
    span = times[-1] - times[0]
    elapsed = (times - times[0]) / span
    sign = np.sign(da[np.argmax(np.abs(da))])
    same = sign * da > 0
    if np.count_nonzero(same) < 2:
        raise InjectionError("the amplitude deviation does not decay")
    slope, offset = np.polyfit(elapsed[same], np.log(sign * da[same]), 1, w=np.abs(da[same]))

    def decay(x, scale, rate):
        return scale * np.exp(-rate * x)

    # The covariance is not used, and a flat dA is refused below.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", OptimizeWarning)
            (scale, rate), _ = curve_fit(decay, elapsed, da, p0=(sign * np.exp(offset), -slope))
    except (RuntimeError, ValueError):
        raise InjectionError("no exponential fits the amplitude deviation") from None
    if not (np.isfinite(rate) and rate > 0) or np.exp(-rate) > 0.9:
        raise InjectionError("the amplitude deviation does not decay over the window")
    return AmplitudeResponse(times, da, df, dfda, float(span / rate))
