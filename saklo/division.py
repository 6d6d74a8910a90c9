import numpy as np

from saklo import measure
from saklo.measure import MeasurementError

OUTPUTS = ("ip", "in", "qp", "qn")

# Each I edge and the Q edge that must follow it a quarter of the output period later
QUADRATURE_PAIRS = (("ip", True, "qp", True), ("ip", False, "qp", False),
                    ("in", True, "qn", True), ("in", False, "qn", False))


def _window(time, start, cycles, f_input):
    stop = start + cycles / f_input
    if cycles < 4 or cycles % 2:
        raise MeasurementError(f"a window of {cycles} input cycles, an even number of at least 4 needed")
    # the run may end a rounding error short of the window
    if start < time[0] or stop > time[-1] + 1e-3 / f_input:
        raise MeasurementError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run")
    return stop


def _edges(time, wave, level, rising, start, stop):
    edges = measure.crossings(time, wave, level, rising)
    return edges[(edges >= start) & (edges < stop)]


def _clear_window(time, waves, level, start, stop, f_input):
    """The window, moved by a quarter input period when an output edge sits on one of its ends.

    The outputs keep a fixed phase to the input, so an edge a fraction of a picosecond from the
    start is found again a fraction of a picosecond from the stop, and a correct output can be
    counted one edge short or one over. Edges of the four quadrature outputs are half an input
    period apart, so a quarter-period move clears them. Outputs with edges at every placement
    (a wrong ratio) keep the placement with the widest clearance, where their count fails anyway.
    """
    margin = 0.02 / f_input
    edges = np.concatenate([measure.crossings(time, wave, level, rising) for wave in waves for rising in (True, False)])
    placements = []
    for shift in (0.0, 0.25 / f_input, -0.25 / f_input):
        first, last = start + shift, stop + shift
        if first < time[0] or last > time[-1] + 1e-3 / f_input:
            continue
        clearance = np.min(np.abs(np.concatenate([edges - first, edges - last]))) if len(edges) else np.inf
        if clearance >= margin:
            return first, last
        placements.append((clearance, first, last))
    _, first, last = max(placements)
    return first, last


def division_faults(time, waves, f_input, vdd, start, cycles):
    """Reasons why the outputs do not divide the input by two in quadrature; empty when they do.

    The window runs from start for an even number of input cycles. Inside it each output must
    rise exactly once per two input cycles, ip and in (qp and qn) must cross half the supply in
    opposite directions within a quarter input period of each other, qp must rise a quarter of
    the output period after ip (not three quarters), and every output must pass 10% and 90% of
    vdd in every output cycle.
    """
    stop = _window(time, start, cycles, f_input)
    for name in OUTPUTS:
        if name not in waves:
            raise MeasurementError(f"no waveform for {name}")
    level = vdd / 2
    faults = []
    start, stop = _clear_window(time, [waves[name] for name in OUTPUTS], level, start, stop, f_input)

    rising = {name: _edges(time, waves[name], level, True, start, stop) for name in OUTPUTS}
    falling = {name: _edges(time, waves[name], level, False, start, stop) for name in OUTPUTS}
    for name in OUTPUTS:
        for label, edges in (("rising", rising[name]), ("falling", falling[name])):
            if len(edges) != cycles // 2:
                faults.append(f"{name} has {len(edges)} {label} edges in {cycles} input cycles, "
                              f"{cycles // 2} expected")
    if faults:
        return faults

    # partners are sought over the whole run, so an edge just outside the window still counts
    quarter = 0.25 / f_input
    for positive, negative in (("ip", "in"), ("qp", "qn")):
        partners = (measure.crossings(time, waves[negative], level, False),
                    measure.crossings(time, waves[negative], level, True))
        for up, down in zip((rising[positive], falling[positive]), partners):
            if len(down) == 0:
                faults.append(f"{negative} never crosses half the supply")
                break
            gap = np.abs(up[:, None] - down[None, :]).min(axis=1)
            if np.any(gap > quarter):
                faults.append(f"{positive} and {negative} are not complementary "
                              f"(edges {gap.max() * 1e12:.1f} ps apart)")
                break

    period = 2 / f_input
    try:
        lags = _lags(time, waves["ip"], waves["qp"], level, True, True, start, stop) / period
    except MeasurementError as error:
        faults.append(f"qp against ip: {error}")
    else:
        if np.any((lags < 0.125) | (lags > 0.375)):
            worst = lags[np.argmax(np.abs(lags - 0.25))]
            faults.append(f"qp rises {360 * worst:.1f} degrees after ip, 90 expected")

    edges = np.append(rising["ip"], rising["ip"][-1] + period)
    edges = edges[edges <= time[-1]]
    if len(edges) < 2:
        faults.append("too few ip edges to judge the swing")
    for name in OUTPUTS:
        if len(edges) >= 2 and not measure.rail_to_rail(time, waves[name], edges, vdd):
            faults.append(f"{name} does not pass 10% and 90% of vdd in every cycle")
    return faults


def ratio_faults(time, output, source, f_input, vdd, start, cycles, ratio, name="fdiv"):
    """Reasons why an output is not the source divided by ratio; empty when it is.

    Inside the window the output must cross half the supply at least twice, every half period
    between two of those crossings must last ratio / 2 periods of the source (a differential input
    around zero, its period taken inside the window) to within half of one, and the output must
    pass 10% and 90% of vdd.

    Half periods are timed, not counted in input edges. The output's rising and falling edges
    follow the input with different delays, so a correct output whose duty is a few percent off
    50% puts ratio / 2 + 1 and ratio / 2 - 1 input edges into alternate half periods whenever an
    input edge falls between the two delays. One input cycle gained or lost moves a half period
    by a whole input period, and a duty outside 50% +- 100 / ratio % fails as well.
    """
    stop = _window(time, start, cycles, f_input)
    if len(output) != len(time) or len(source) != len(time):
        raise MeasurementError(f"{name} or the input does not match the time axis")
    edges = np.sort(np.concatenate([_edges(time, output, vdd / 2, rising, start, stop) for rising in (True, False)]))
    if len(edges) < 2:
        return [f"{name} crosses half the supply {len(edges)} times in {cycles} input cycles, at least 2 needed"]
    inputs = _edges(time, source, 0.0, True, start, stop)
    if len(inputs) < 2:
        raise MeasurementError(f"the input rises {len(inputs)} times in the window, at least 2 needed")
    halves = np.diff(edges) / np.mean(np.diff(inputs))
    faults = []
    if np.any(np.abs(halves - ratio / 2) >= 0.5):
        faults.append(f"{name} half periods last {', '.join(f'{half:.2f}' for half in halves)} input periods, "
                      f"{ratio // 2} expected")
    inside = (time >= start) & (time <= stop)
    if output[inside].min() > 0.1 * vdd or output[inside].max() < 0.9 * vdd:
        faults.append(f"{name} does not pass 10% and 90% of vdd")
    return faults


def _lags(time, lead, lag, level, lead_rising, lag_rising, start, stop):
    """Delay from each edge of lead in the window to the next edge of lag.

    A lead edge in the last half of the run's last output period may have its follower beyond
    the run and is left out.
    """
    leads = _edges(time, lead, level, lead_rising, start, stop)
    lags = measure.crossings(time, lag, level, lag_rising)
    period = np.mean(np.diff(leads)) if len(leads) > 1 else np.inf
    delays = []
    for edge in leads:
        after = lags[lags > edge]
        if len(after) == 0:
            if edge > time[-1] - period / 2:
                continue
            raise MeasurementError(f"no edge follows the one at {edge * 1e9:.3f} ns")
        delays.append(after[0] - edge)
    if not delays:
        raise MeasurementError("no edges in the window")
    return np.array(delays)


def quadrature_error(time, waves, f_input, vdd, start, cycles):
    """Largest |mean phase of Q after I - 90 degrees| over the four edge pairs, in degrees."""
    stop = _window(time, start, cycles, f_input)
    period = 2 / f_input
    worst = 0.0
    for lead, lead_rising, lag, lag_rising in QUADRATURE_PAIRS:
        delays = _lags(time, waves[lead], waves[lag], vdd / 2, lead_rising, lag_rising, start, stop)
        error = abs(360 * delays.mean() / period - 90)
        worst = max(worst, error)
    return worst


def duty_cycle(time, wave, level, start, stop):
    """Share of each whole cycle (rising edge to rising edge) spent above the level, in %."""
    rising = _edges(time, wave, level, True, start, stop)
    falling = measure.crossings(time, wave, level, False)
    if len(rising) < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    shares = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in one cycle")
        shares.append((inside[0] - first) / (second - first))
    return 100 * float(np.mean(shares))


def duty_error(time, waves, f_input, vdd, start, cycles):
    """Largest |duty cycle - 50%| over the four outputs, and the output that has it."""
    stop = _window(time, start, cycles, f_input)
    errors = {name: abs(duty_cycle(time, waves[name], vdd / 2, start, stop) - 50) for name in OUTPUTS}
    name = max(errors, key=errors.get)
    return errors[name], name


def device_voltage(levels, devices, start, stop):
    """Largest voltage between any two terminals of the devices, and the device that has it.

    levels maps 'time' and 'v(net)' to arrays; devices are (name, model, [d, g, s, b]) with
    ground as '0'.
    """
    time = levels["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no samples in the device-voltage window")
    if not devices:
        raise MeasurementError("no devices to judge")
    worst, where = -1.0, ""
    for name, _, pins in devices:
        traces = []
        for pin in pins:
            if pin == "0":
                traces.append(np.zeros(inside.sum()))
            elif f"v({pin})" in levels:
                traces.append(levels[f"v({pin})"][inside])
            else:
                raise MeasurementError(f"{name}: no waveform for net {pin}")
        for i in range(4):
            for j in range(i + 1, 4):
                peak = float(np.max(np.abs(traces[i] - traces[j])))
                if peak > worst:
                    worst, where = peak, name
    return worst, where


def toggle_range(results, needed):
    """Points of the needed range that divide, and the highest frequency below which every tried
    point divides (0 when the lowest point fails).

    results maps input frequency to True (divides) or False.
    """
    if not results:
        raise MeasurementError("no frequencies were tried")
    missing = [f for f in needed if f not in results]
    if missing:
        raise MeasurementError(f"needed frequencies not tried: {missing}")
    passing = sum(bool(results[f]) for f in needed)
    top = 0.0
    for frequency in sorted(results):
        if not results[frequency]:
            break
        top = frequency
    return passing, top


def chain_faults(time, waves, source, f_input, vdd, start, cycles):
    """Faults of the quadrature outputs and of fdiv, a sixteenth of the source, over one window."""
    if "fdiv" not in waves:
        raise MeasurementError("no waveform for fdiv")
    return (division_faults(time, waves, f_input, vdd, start, cycles)
            + ratio_faults(time, waves["fdiv"], source, f_input, vdd, start, cycles, 16))
