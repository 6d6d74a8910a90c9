from pathlib import Path

import pytest

from saklo.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    wave = read_wrdata(CASES / "wave_good.txt", ["v(lp)", "v(ln)"])
    assert list(wave["time"]) == [0.0, 1e-12, 2e-12]
    assert wave["v(ln)"][2] == pytest.approx(0.78)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such waveform file"),
    ("wave_empty.txt", "empty"),
    ("wave_garbled.txt", "not a number"),
    ("wave_columns.txt", "columns"),
    ("wave_noheader.txt", "header"),
])
def test_bad_files_fail_clearly(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_missing_column_is_named():
    with pytest.raises(WaveformError, match="no column 'v\\(outp\\)'"):
        read_wrdata(CASES / "wave_good.txt", ["v(outp)"])
