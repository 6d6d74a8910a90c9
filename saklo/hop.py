import sys
from pathlib import Path

import numpy as np

from saklo import measure
from saklo.waveform import read_wrdata

# hop times and codes of each deck, by its wrdata file
HOPS = {
    "hop": ((100e-9, 7, 8), (250e-9, 8, 7)),
    "hop_3_4": ((100e-9, 3, 4), (250e-9, 4, 3)),
}
FINAL_WINDOW = 30e-9
BEFORE_HOP = 5e-9
GUARD = 5e-9  # each frequency averages 8 cycles, so samples this close to the next hop are mixed
TOLERANCES = (1e-3, 1e-4)


def hop_figures(path, hops=None):
    path = Path(path)
    hops = hops or HOPS[path.stem]
    wave = read_wrdata(path, ["v(lp)", "v(ln)", "v(xdut.pgate)"])
    times, freqs = measure.cycle_frequencies(wave["time"], wave["v(lp)"] - wave["v(ln)"])
    stops = [t for t, _, _ in hops[1:]] + [wave["time"][-1]]
    figures = {}
    for (t_hop, before, after), stop in zip(hops, stops):
        inside = (times > t_hop) & (times < stop - GUARD)
        final_part = freqs[inside & (times >= stop - GUARD - FINAL_WINDOW)]
        if len(final_part) < 10:
            raise measure.MeasurementError(f"{path.name}: too few cycles before {stop * 1e9:.0f} ns")
        final = final_part.mean()
        name = f"hop_{before}_to_{after}"
        figures[f"{name}_final_ghz"] = final / 1e9
        for tolerance in TOLERANCES:
            settle = measure.settling_time(times[inside], freqs[inside], t_hop, final, tolerance)
            figures[f"{name}_settle_{tolerance * 100:g}pct_ns"] = settle * 1e9

        # pgate step from its level just before the hop
        pgate = wave["v(xdut.pgate)"]
        settled = pgate[(wave["time"] >= t_hop - BEFORE_HOP) & (wave["time"] < t_hop)]
        following = pgate[(wave["time"] >= t_hop) & (wave["time"] < stop)]
        if len(settled) == 0 or len(following) == 0:
            raise measure.MeasurementError(f"{path.name}: no pgate samples around {t_hop * 1e9:.0f} ns")
        step = following - settled.mean()
        figures[f"{name}_pgate_mv"] = step[np.argmax(np.abs(step))] * 1e3
    return figures


def main():
    paths = [Path(name) for name in sys.argv[1:]] or [Path("hop.txt")]
    for path in paths:
        try:
            figures = hop_figures(path)
        except Exception as error:
            print(f"hop not measured: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
