import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from saklo import division, measure  # noqa: E402
from saklo.records import RecordError, read_limits  # noqa: E402
from saklo.waveform import WaveformError, read_wrdata  # noqa: E402

QUADRATURE = ("ip", "qp", "in", "qn")
COLOURS = {"ip": "tab:blue", "qp": "tab:orange", "in": "tab:green", "qn": "tab:red"}
CYCLES = 16


def read_run(folder, corner, code, vtune):
    """Time, tank differential and the divided outputs of one sweep run."""
    path = Path(folder) / "spec" / "sweep" / corner / f"run_c{code:02d}_v{vtune:.1f}" / "wave.txt"
    wave = read_wrdata(path, ["v(lp)", "v(ln)"] + [f"v({name})" for name in QUADRATURE + ("fdiv",)])
    outputs = {name: wave[f"v({name})"] for name in QUADRATURE + ("fdiv",)}
    return path, wave["time"], wave["v(lp)"] - wave["v(ln)"], outputs


def judged(time, differential, outputs, vdd):
    """Input frequency over the last cycles, refused when the run does not divide there."""
    edges = measure.cycle_edges(time, differential, CYCLES)
    frequency = CYCLES / (edges[-1] - edges[0])
    faults = division.chain_faults(time, outputs, frequency, vdd, edges[0], CYCLES)
    if faults:
        raise RecordError("the run does not divide: " + "; ".join(faults))
    return frequency


def plot(path, time, differential, outputs, frequency, title):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100)
    stop = time[-1]
    shown = time >= stop - 4 / frequency
    for name in QUADRATURE:
        upper.plot(1e9 * time[shown], outputs[name][shown], color=COLOURS[name], linewidth=1.0, label=name)
    upper.set_ylabel("output (V)")
    upper.legend(fontsize=8, loc="upper right", ncol=4)
    upper.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)

    shown = time >= stop - 24 / frequency
    lower.plot(1e9 * time[shown], differential[shown], color="0.6", linewidth=0.4, label="v(lp) - v(ln)")
    lower.plot(1e9 * time[shown], outputs["fdiv"][shown], color="tab:purple", linewidth=1.0, label="fdiv")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("voltage (V)")
    lower.legend(fontsize=8, loc="upper right", ncol=2)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    if len(arguments) not in (2, 5):
        sys.exit("usage: python3 -m saklo.divplot RUN_FOLDER OUTPUT_PNG [CORNER CODE VTUNE]")
    folder, output = Path(arguments[0]), Path(arguments[1])
    try:
        corner, code, vtune = (arguments[2], int(arguments[3]), float(arguments[4])) if len(arguments) == 5 else ("tt", 7, 0.2)
    except ValueError:
        sys.exit(f"plot not written: code {arguments[3]!r} or vtune {arguments[4]!r} is not a number")
    try:
        vdd = supply_of(corner)
        source, time, differential, outputs = read_run(folder, corner, code, vtune)
        frequency = judged(time, differential, outputs, vdd)
    except (RecordError, WaveformError, measure.MeasurementError, OSError) as error:
        sys.exit(f"plot not written: {error}")
    title = (f"Divided outputs at {corner}, code {code}, vtune {vtune:g} V, tank at {frequency / 1e9:.4f} GHz "
             f"(sweep bench, {source.parent.name})")
    plot(output, time, differential, outputs, frequency, title)
    print(f"wrote {output} from {source}")


def supply_of(corner):
    """The locked corner's supply, at which vdd_div is held too."""
    corners, _ = read_limits()
    if corner not in corners:
        raise RecordError(f"no locked corner named {corner}")
    return float(corners[corner]["vdd"])


if __name__ == "__main__":
    main(sys.argv[1:])
