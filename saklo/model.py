import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """Inputs from which the model cannot give a figure."""


def kelvin(celsius):
    return celsius + 273.15


# TANK
def resonance(frequencies, coil_susceptance, capacitance):
    """Oscillation frequency f0 from Im Ycoil(f0) + 2 pi f0 C = 0.

    C is the large-signal differential capacitance of everything but the coil, read at the
    oscillation amplitude, and Ycoil the coil's own differential admittance from AC analysis.
    """
    frequencies = np.asarray(frequencies, float)
    spline = CubicSpline(frequencies, coil_susceptance)

    def susceptance(f):
        return spline(f) + 2 * math.pi * f * capacitance

    low, high = frequencies[0], frequencies[-1]
    if susceptance(low) * susceptance(high) > 0:
        raise ModelError(f"no resonance between {low / 1e9:.3f} and {high / 1e9:.3f} GHz "
                         f"for {capacitance * 1e15:.1f} fF")
    return brentq(susceptance, low, high, xtol=1.0)


def loaded_q(f0, capacitance, frequencies, coil_susceptance, conductance):
    """Q = (omega0 / 2G) dB/domega of the parallel tank, with B = omega C + Im Ycoil."""
    if conductance <= 0:
        raise ModelError(f"tank conductance {conductance:.3g} S is not a loss")
    slope = CubicSpline(np.asarray(frequencies, float), coil_susceptance).derivative()(f0) / (2 * math.pi)
    return 2 * math.pi * f0 * (capacitance + slope) / (2 * conductance)


def noise_factor(active_noise, tank_conductance, temperature, tank_weight=1.0):
    """F = w + S_active / (4 k T G): the active devices' noise current against the tank loss's own.

    S_active is the cycle average of the active devices' density and w the cycle average that
    the tank's own stationary noise gets from the same weighting (1 for an ideal tank).
    """
    if active_noise < 0 or tank_conductance <= 0 or tank_weight <= 0:
        raise ModelError("noise density, tank conductance and weight must be positive")
    return tank_weight + active_noise / (4 * BOLTZMANN * kelvin(temperature) * tank_conductance)


def ideal_sensitivity(theta):
    """Impulse sensitivity of an ideal tank whose voltage is A sin(theta)."""
    return np.cos(theta)


def cycle_weights(phases, sensitivity=ideal_sensitivity):
    """Weight of a density read at each phase of the first quarter cycle.

    The densities repeat at pi - theta and over the second half cycle, and a sensitivity with odd
    harmonics only repeats with its sign, so each phase stands for theta and pi - theta:
    w = Gamma(theta)^2 + Gamma(pi - theta)^2, with Gamma in units of the ideal tank's cos(theta).
    For the ideal tank w = 2 cos^2(theta), whose mean over the quarter is 1.
    """
    phases = np.asarray(phases, float)
    return np.asarray(sensitivity(phases)) ** 2 + np.asarray(sensitivity(math.pi - phases)) ** 2


def cycle_average(densities, phases, sensitivity=ideal_sensitivity):
    """Noise density that a cyclostationary source delivers to the phase of the tank.

    Each density read at phase theta of the tank voltage A sin(theta) is weighted by the square of
    the impulse sensitivity there (Hajimiri and Lee, "A general theory of phase noise in electrical
    oscillators", IEEE JSSC, 1998), normalised to an ideal tank, so that an ideal tank gives a constant
    density back unchanged.
    """
    densities = np.asarray(densities, float)
    return float(np.mean(densities * cycle_weights(phases, sensitivity)))


# PHASE NOISE
def leeson(offset, f0, q, amplitude, rp, factor, temperature, flicker_corner):
    """Single-sideband phase noise (1/Hz) at an offset, Leeson's equation with Scherer's term.

    L = 2 F k T / Ps [1 + (f0 / (2 Q df))^2] (1 + f_c / |df|), with Ps = A^2 / (2 Rp) for a peak
    differential amplitude A across the tank's parallel loss Rp.
    """
    if min(q, amplitude, rp, factor) <= 0 or flicker_corner < 0:
        raise ModelError("Leeson's equation needs positive Q, amplitude, Rp and F")
    signal_power = amplitude ** 2 / (2 * rp)
    thermal = 2 * factor * BOLTZMANN * kelvin(temperature) / signal_power
    return thermal * (1 + (f0 / (2 * q * offset)) ** 2) * (1 + flicker_corner / abs(offset))


def frequency_modulation(offset, frequency_noise):
    """Phase noise (1/Hz) of a small random frequency modulation: L = S_f / (2 df^2).

    S_f is the one-sided density of the frequency deviation (Hz^2/Hz) at the offset.
    """
    if frequency_noise < 0:
        raise ModelError("a frequency-noise density cannot be negative")
    return frequency_noise / (2 * offset ** 2)


def pushing(offset, gain, current_noise):
    """Phase noise (1/Hz) of the tail current's noise (A^2/Hz) through the pushing gain (Hz/A)."""
    return frequency_modulation(offset, gain ** 2 * current_noise)


def step_gain(low, high, step):
    """Gain from a figure read with an input step of -step and +step: (high - low) / (2 step)."""
    if step <= 0:
        raise ModelError("a step must be positive")
    return (high - low) / (2 * step)


def gain_error_pct(gain, reference):
    """Error of a gain against a reference gain of the same sign, in percent of the reference."""
    if reference == 0:
        raise ModelError("a reference gain of zero gives no relative error")
    return 100 * (gain / reference - 1)


def dbc(*terms):
    """Sum of phase-noise terms (1/Hz) in dBc/Hz."""
    total = sum(terms)
    if total <= 0:
        raise ModelError("phase noise must be positive")
    return 10 * math.log10(total)


# TAIL FLICKER
def flicker_corner(frequencies, flicker, thermal):
    """Frequency where the flicker density falls to the thermal density, interpolated on log axes.

    Where flicker stays below thermal over the whole sweep, the lowest frequency is returned,
    which bounds the corner from above.
    """
    frequencies, flicker, thermal = (np.asarray(values, float) for values in (frequencies, flicker, thermal))
    if len(frequencies) < 2 or np.any(thermal <= 0) or np.any(flicker < 0):
        raise ModelError("flicker corner needs two or more points with positive thermal noise")
    ratio = np.log10(np.maximum(flicker, 1e-300) / thermal)
    if ratio[-1] > 0:
        raise ModelError(f"flicker still above thermal at {frequencies[-1]:.3g} Hz")
    if ratio[0] <= 0:
        return float(frequencies[0])
    above = np.nonzero(ratio > 0)[0][-1]
    logs = np.log10(frequencies[above:above + 2])
    return float(10 ** np.interp(0.0, ratio[above:above + 2][::-1], logs[::-1]))


# FIGURES
def worst(values):
    """The worse of phase-noise figures in dBc/Hz, the highest."""
    values = list(values)
    if not values:
        raise ModelError("no phase-noise figure to pick from")
    return max(values)


def spread(values):
    values = list(values)
    if len(values) < 2:
        raise ModelError("a spread needs two or more values")
    return max(values) - min(values)


def frequency_error_pct(model_frequency, transient_frequency):
    return 100 * (model_frequency / transient_frequency - 1)


def figure_of_merit(pn_dbc, f0, offset, power_mw):
    """FOM = -PN + 20 log(f0 / offset) - 10 log(P / 1 mW)."""
    if power_mw <= 0:
        raise ModelError("power must be positive")
    return -pn_dbc + 20 * math.log10(f0 / offset) - 10 * math.log10(power_mw)


def tuning_point(vtunes, frequencies, target):
    """Lowest tuning voltage at which a band reaches the target frequency, or None outside the band.

    Frequency falls as vtune rises, but it can be flat within a few kHz below the varactor's knee,
    so every grid segment is searched rather than assuming a strict fall.
    """
    vtunes, frequencies = np.asarray(vtunes, float), np.asarray(frequencies, float)
    if len(vtunes) < 2 or len(vtunes) != len(frequencies):
        raise ModelError("a band needs two or more tuning points")
    order = np.argsort(vtunes)
    vtunes, frequencies = vtunes[order], frequencies[order]
    if frequencies[-1] >= frequencies[0]:
        raise ModelError("a band's frequency must fall from the lowest to the highest vtune")
    for index in range(len(vtunes) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if min(low, high) <= target <= max(low, high):
            if low == high:
                return float(vtunes[index])
            return float(vtunes[index] + (target - low) / (high - low) * (vtunes[index + 1] - vtunes[index]))
    return None
