import os
import sys
from pathlib import Path

from saklo import measure
from saklo.waveform import read_wrdata


def read_startup(path, vdd):
    wave = read_wrdata(path, ["v(lp)", "v(ln)", "v(en)"])
    time = wave["time"]
    enable = measure.crossings(time, wave["v(en)"], vdd / 2, rising=True)
    if len(enable) != 1:
        raise measure.MeasurementError(f"{path.name}: en crosses vdd/2 {len(enable)} times, once expected")
    return time, wave["v(lp)"] - wave["v(ln)"], enable[0]


def startup(path, vdd):
    time, differential, t_enable = read_startup(path, vdd)
    return measure.startup_time(time, differential, t_enable)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    failed = False
    for code in (0, 15):
        try:
            t90 = startup(folder / f"startup_code{code}.txt", vdd)
        except Exception as error:
            print(f"start-up of code {code} not measured: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"t90_code{code}_ns = {t90 * 1e9:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
