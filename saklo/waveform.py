from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, empty or cannot be read."""


def read_wrdata(path, names=None, scale="time"):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the analysis scale (time, or frequency for AC) and is returned by that name.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise WaveformError(f"{path}: first line is not a header starting with '{scale}' "
                            "(write it with wr_singlescale and wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two {scale} points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: the file holds nan or inf")
    first = data[:, 0]
    if np.any(np.diff(first) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")

    columns = {scale: first}
    for index, name in enumerate(header[1:], start=1):
        columns[name.lower()] = data[:, index]
    for name in names or []:
        if name.lower() not in columns:
            raise WaveformError(f"{path}: no column '{name}' (it has {', '.join(header[1:])})")
    return columns
