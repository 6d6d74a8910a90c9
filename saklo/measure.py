import numpy as np


class MeasurementError(Exception):
    """A waveform from which the figure cannot be taken."""


def crossings(time, signal, level=0.0, rising=True):
    """Interpolated times at which the signal crosses a level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)


def cycle_edges(time, differential, cycles):
    """Rising zero crossings that bound the last `cycles` whole cycles."""
    edges = crossings(time, differential, 0.0, rising=True)
    if len(edges) < cycles + 1:
        raise MeasurementError(f"only {max(len(edges) - 1, 0)} whole cycles, {cycles} needed")
    return edges[-(cycles + 1):]


def frequency(time, differential, cycles=10):
    """Mean frequency over the last whole cycles, in Hz."""
    edges = cycle_edges(time, differential, cycles)
    return cycles / (edges[-1] - edges[0])


def time_mean(time, values, start, stop):
    """Mean over time between start and stop, with the ends interpolated.

    A plain mean of the samples leans towards wherever ngspice crowded its steps, as it does
    around a source's breakpoints.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def cycle_swings(time, differential, cycles=10):
    """Peak-to-peak of the differential signal in each of the last whole cycles."""
    edges = cycle_edges(time, differential, cycles)
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        swings.append(np.ptp(differential[inside]))
    return np.array(swings)


def is_steady(swings, tolerance=0.02):
    """True when every swing is within the tolerance of their mean."""
    mean = np.mean(swings)
    return mean > 0 and np.max(np.abs(swings - mean)) <= tolerance * mean


def rail_to_rail(time, output, edges, vdd):
    """True when the output passes 10% and 90% of vdd in every cycle between the edges."""
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            return False
        if output[inside].max() < 0.9 * vdd or output[inside].min() > 0.1 * vdd:
            return False
    return True


def rail_to_rail_start(time, outputs, edges, vdd):
    """Start of the last unbroken run of cycles in which every output passes 10% and 90% of vdd.

    The run must reach the last cycle between the edges, or the outputs are refused.
    """
    passing = [all(rail_to_rail(time, output, edges[k:k + 2], vdd) for output in outputs)
               for k in range(len(edges) - 1)]
    if not passing or not passing[-1]:
        raise MeasurementError("the outputs do not pass 10% and 90% of vdd in the last cycle")
    first = len(passing) - 1
    while first > 0 and passing[first - 1]:
        first -= 1
    return edges[first]


# BAND COVERAGE

def band_overlaps(f_top, f_bottom):
    """Overlap of each pair of adjacent bands as a share (%) of the step between their centres.

    f_top[k] and f_bottom[k] are code k's frequencies at the lowest and highest tuning voltage.
    Frequency falls as the code rises, so band k+1 lies below band k.
    """
    f_top, f_bottom = np.asarray(f_top, float), np.asarray(f_bottom, float)
    if np.any(f_top <= f_bottom):
        raise MeasurementError("a band's frequency does not fall as the tuning voltage rises")
    centres = (f_top + f_bottom) / 2
    steps = centres[:-1] - centres[1:]
    if np.any(steps <= 0):
        raise MeasurementError("band centres do not fall as the code rises")
    overlap = f_top[1:] - f_bottom[:-1]
    return 100 * overlap / steps


def step_errors(f_top, f_bottom):
    """Each band step against the mean step, in %.

    A step is taken in tank capacitance (1/f^2 at the band centre), where an ideal binary bank
    adds equal steps. In frequency the steps shrink as the code rises, even with a perfect bank.
    """
    centres = (np.asarray(f_top, float) + np.asarray(f_bottom, float)) / 2
    capacitance = 1 / centres**2
    steps = capacitance[1:] - capacitance[:-1]
    return 100 * (steps / steps.mean() - 1)


# START-UP

def envelope(time, differential):
    """Peak |v| of each whole half cycle, placed at the time of that peak.

    The pieces before the first and after the last zero crossing are partial and left out.
    """
    signs = np.signbit(differential)
    bounds = np.nonzero(signs[1:] != signs[:-1])[0] + 1
    times, peaks = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        segment = np.abs(differential[start:stop])
        if len(segment) == 0:
            continue
        peak = start + int(np.argmax(segment))
        times.append(time[peak])
        peaks.append(segment.max())
    return np.array(times), np.array(peaks)


def settled_oscillation(time, differential, window=20e-9):
    """Mean envelope and frequency over the last window of a run."""
    env_time, env = envelope(time, differential)
    part = env[env_time >= time[-1] - window]
    edges = crossings(time, differential, 0.0, rising=True)
    late = edges[edges >= time[-1] - window]
    if len(part) < 4 or len(late) < 3:
        raise MeasurementError("no oscillation in the final window")
    return part.mean(), (len(late) - 1) / (late[-1] - late[0])


def oscillation_near(time, differential, t_check, span=2e-9):
    """Mean envelope and frequency within span of t_check."""
    env_time, env = envelope(time, differential)
    part = env[np.abs(env_time - t_check) <= span]
    edges = crossings(time, differential, 0.0, rising=True)
    near = edges[np.abs(edges - t_check) <= span]
    if len(part) < 4 or len(near) < 3:
        raise MeasurementError(f"too few cycles near {t_check * 1e9:.1f} ns")
    return part.mean(), (len(near) - 1) / (near[-1] - near[0])


def startup_time(time, differential, t_enable, final_window=20e-9, settle_window=50e-9,
                 settle_tolerance=0.02, check_delay=50e-9, frequency_tolerance=0.005, reference=None):
    """Time from t_enable until the envelope last enters 90% of its final value.

    The final value is the mean envelope over the last final_window. A run that has not settled is
    refused: the envelope must hold within settle_tolerance over the last settle_window, and the
    frequency at t_enable + check_delay must be within frequency_tolerance of the final one.
    A reference (envelope, frequency) from a run with every bias settled replaces the run's own
    final values as the target, after the run has passed its own settling check.
    """
    t_end = time[-1]
    if t_end - t_enable < check_delay + settle_window:
        raise MeasurementError("the run is too short to judge start-up")
    env_time, env = envelope(time, differential)
    final, f_final = settled_oscillation(time, differential, final_window)

    settle_part = env[env_time >= t_end - settle_window]
    if np.max(np.abs(settle_part - final)) > settle_tolerance * final:
        raise MeasurementError(
            f"envelope not settled: it moves {100 * np.ptp(settle_part) / final:.1f}% over the last "
            f"{settle_window * 1e9:.0f} ns")
    if reference is not None:
        final, f_final = reference

    _, f_check = oscillation_near(time, differential, t_enable + check_delay)
    if abs(f_check / f_final - 1) > frequency_tolerance:
        raise MeasurementError(
            f"frequency at enable + {check_delay * 1e9:.0f} ns is {100 * (f_check / f_final - 1):+.2f}% "
            "from the final one")

    threshold = 0.9 * final
    after_enable = env_time > t_enable
    below = np.nonzero(after_enable & (env < threshold))[0]
    if len(below) == 0:
        return 0.0
    last_below = below[-1]
    if last_below + 1 >= len(env):
        raise MeasurementError(
            f"the envelope ends at {100 * env[-1] / final:.1f}% of its final value, below 90%")
    t0, t1 = env_time[last_below], env_time[last_below + 1]
    e0, e1 = env[last_below], env[last_below + 1]
    t90 = t0 + (threshold - e0) * (t1 - t0) / (e1 - e0)
    return t90 - t_enable


# HOPPING

def cycle_frequencies(time, differential, average=8):
    """Frequency of each run of `average` whole cycles, placed at the middle of that run."""
    edges = crossings(time, differential, 0.0, rising=True)
    if len(edges) < average + 1:
        raise MeasurementError(f"only {max(len(edges) - 1, 0)} whole cycles, {average} needed")
    spans = edges[average:] - edges[:-average]
    return (edges[average:] + edges[:-average]) / 2, average / spans


def settling_time(times, values, t_step, final, tolerance):
    """Time from t_step until the values last leave final +- tolerance * |final|."""
    after = times > t_step
    if not np.any(after):
        raise MeasurementError("no samples after the step")
    outside = np.nonzero(after & (np.abs(values - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(values) - 1:
        raise MeasurementError("the last sample is still outside the tolerance band")
    return times[outside[-1] + 1] - t_step


# SUPPLY PUSHING

def window_frequencies(time, differential, cycles):
    """Mean frequency over the last `cycles` whole cycles, and over the `cycles` just before them."""
    edges = cycle_edges(time, differential, 2 * cycles)
    return cycles / (edges[-1] - edges[cycles]), cycles / (edges[cycles] - edges[0])


def supply_pushing(supplies, frequencies):
    """Least-squares slope of frequency against supply, in Hz/V."""
    supplies, frequencies = np.asarray(supplies, float), np.asarray(frequencies, float)
    if supplies.ndim != 1 or supplies.shape != frequencies.shape:
        raise MeasurementError(f"{supplies.size} supplies against {frequencies.size} frequencies")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("a supply or frequency is not a finite number")
    if len(np.unique(supplies)) < 2:
        raise MeasurementError("pushing needs at least two different supplies")
    offsets = supplies - supplies.mean()
    return float(np.sum(offsets * (frequencies - frequencies.mean())) / np.sum(offsets**2))


def pushing_with_resolution(points):
    """Slope over the last window (Hz/V) and how far it moves over the window before.

    points are (supply, frequency in the last window, frequency in the window before).
    """
    supplies = [point[0] for point in points]
    late = supply_pushing(supplies, [point[1] for point in points])
    early = supply_pushing(supplies, [point[2] for point in points])
    return late, abs(late - early)
