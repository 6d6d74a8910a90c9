import csv

import pytest

from saklo import startmargin
from saklo.measure import MeasurementError

FIELDS = ["point", "code", "vtune_v", "f_transient_ghz", "rp_ohm"]


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def write_conductance(path, points):
    lines = [" frequency       f_hz            gneg_ms"]
    lines += [f" {frequency:.8e}  {frequency:.8e}  {value:.8e}" for frequency, value in points]
    path.write_text("\n".join(lines) + "\n")


def test_settings_follow_b3():
    assert [startmargin.setting(code) for code in (0, 3, 4, 7, 8, 11, 12, 15)] == \
        ["0", "0", "0", "0", "1", "1", "1", "1"]


def test_margin_known_answer(tmp_path):
    write_table(tmp_path / "model_table.csv", [
        {"point": "centre", "code": 0, "vtune_v": 0.9, "f_transient_ghz": 2.8, "rp_ohm": 500},
        {"point": "centre", "code": 15, "vtune_v": 0.9, "f_transient_ghz": 2.1, "rp_ohm": 250},
        {"point": "2g8", "code": 0, "vtune_v": 0.3, "f_transient_ghz": 2.8, "rp_ohm": 1},
    ])
    for name in startmargin.SETTINGS:
        # 8 mS at 2.0 GHz falling to 6 mS at 3.0 GHz, plus 1 mS per step of the setting
        step = int(name, 2)
        write_conductance(tmp_path / f"conductance_{name}", [(2.0e9, 8.0 + step), (3.0e9, 6.0 + step)])
    bands = startmargin.read_bands(tmp_path / "model_table.csv")
    assert bands == {0: (2.8e9, 500.0), 15: (2.1e9, 250.0)}
    conductances = {name: startmargin.read_conductance(tmp_path / f"conductance_{name}")
                    for name in startmargin.SETTINGS}
    result = startmargin.margins(bands, conductances)
    assert result[0] == pytest.approx(6.4e-3 * 500)
    assert result[15] == pytest.approx(8.8e-3 * 250)


def test_garbled_table_fails(tmp_path):
    write_table(tmp_path / "model_table.csv", [
        {"point": "centre", "code": 0, "vtune_v": 0.9, "f_transient_ghz": 2.8, "rp_ohm": "nan ohm"}])
    with pytest.raises(MeasurementError):
        startmargin.read_bands(tmp_path / "model_table.csv")


def test_table_without_centre_rows_fails(tmp_path):
    write_table(tmp_path / "model_table.csv", [
        {"point": "2g1", "code": 15, "vtune_v": 1.2, "f_transient_ghz": 2.1, "rp_ohm": 250}])
    with pytest.raises(MeasurementError):
        startmargin.read_bands(tmp_path / "model_table.csv")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        startmargin.read_bands(tmp_path / "model_table.csv")
    with pytest.raises(MeasurementError):
        startmargin.read_conductance(tmp_path / "conductance_0")


def test_garbled_conductance_fails(tmp_path):
    path = tmp_path / "conductance_0"
    path.write_text(" frequency       f_hz            gneg_ms\n 2.0e9 2.0e9 8.0\n 2.5e9 2.5e9 nonsense\n")
    with pytest.raises(MeasurementError):
        startmargin.read_conductance(path)


def test_band_outside_the_sweep_fails(tmp_path):
    write_conductance(tmp_path / "conductance_0", [(2.0e9, 8.0), (3.0e9, 6.0)])
    conductances = {name: startmargin.read_conductance(tmp_path / "conductance_0") for name in startmargin.SETTINGS}
    with pytest.raises(MeasurementError):
        startmargin.margins({0: (3.2e9, 500.0)}, conductances)


def test_tail_log_missing_a_setting_fails(tmp_path):
    log = tmp_path / "startup_margin.log"
    log.write_text("tail b3 0 ma 2.98\n")
    with pytest.raises(MeasurementError):
        startmargin.read_tail(log)
    log.write_text(log.read_text() + "tail b3 1 ma 3.01\n")
    assert startmargin.read_tail(log) == {"0": 2.98, "1": 3.01}
