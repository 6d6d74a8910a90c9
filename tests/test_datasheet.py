import shutil
from pathlib import Path

import pytest

from saklo import datasheet, records
from saklo.records import RecordError

# In the case folder, code k at 0.2 V sits at top - 0.05 k GHz and 1.6 V is scale * (0.28 - 0.014 k) GHz
# below it, so the gain is scale * (200 - 10 k) MHz/V. ss_cold has the lowest band and the steepest
# gain (scale 1.1), ff_hot the highest band and the flattest gain (scale 0.9).
RUN = Path(__file__).parent / "cases" / "datasheet_run"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def sweep(corner):
    return datasheet.read_sweep(RUN / "spec" / "sweep" / corner / "sweep_table.csv")


def copy_of_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


# ARITHMETIC

def test_tuning_gain_per_code():
    gains = {corner: datasheet.tuning_gain(sweep(corner)) for corner in CORNERS}
    assert gains["tt"][0] == pytest.approx(200.0, abs=0.01)
    assert gains["tt"][15] == pytest.approx(50.0, abs=0.01)
    assert gains["ss_cold"][0] == pytest.approx(220.0, abs=0.01)
    assert gains["ff_hot"][15] == pytest.approx(45.0, abs=0.01)


def test_spread_of_frequency_and_gain():
    runs = {corner: sweep(corner) for corner in CORNERS}
    top = {corner: runs[corner][(0, 0.2)]["f_ghz"] for corner in CORNERS}
    gain = {corner: datasheet.tuning_gain(runs[corner])[0] for corner in CORNERS}
    assert datasheet.spread(top, CORNERS, "top") == pytest.approx((2.85, 2.90, 2.95))
    assert datasheet.spread(gain, CORNERS, "gain") == pytest.approx((180.0, 200.0, 220.0), abs=0.01)


def test_spread_of_values_in_both_orders():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    startup = datasheet.corner_values(values, "startup_code15", CORNERS)
    overlap = datasheet.corner_values(values, "band_overlap", CORNERS)
    assert datasheet.spread(startup, CORNERS, "startup") == (4.0, 5.0, 6.5)
    assert datasheet.spread(overlap, CORNERS, "overlap") == (140.0, 200.0, 280.0)
    assert datasheet.cells(datasheet.spread(startup, CORNERS, "startup"), 3) == ["4.000", "5.000", "6.500"]


# PHASE NOISE

def test_phase_noise_not_yet_available(tmp_path):
    corners, rows = datasheet.read_limits()
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    model = datasheet.model_results(values, rows, corners, tmp_path)
    assert model is None
    assert datasheet.model_cells(model, "pn_2g1", rows, list(corners), 1) == ["not yet available"] * 3


def test_phase_noise_read_when_present(tmp_path):
    corners, rows = datasheet.read_limits()
    names = list(corners)
    values = {"pn_2g1": dict(zip(names, (-118.0, -116.5, -115.0, -119.0))),
              "pn_2g8": dict(zip(names, (-117.0, -115.0, -114.0, -118.0))),
              "pn_flatness": {"tt": 2.5},
              "model_agreement": dict(zip(names, (0.4, 0.9, 0.7, 0.5)))}
    model = datasheet.model_results(values, rows, corners, tmp_path)
    assert datasheet.model_cells(model, "pn_2g1", rows, names, 1) == ["-119.0", "-118.0", "-115.0"]
    assert datasheet.model_cells(model, "pn_flatness", rows, names, 1) == ["not run", "2.5", "not run"]
    del values["pn_2g8"]["ff_cold"]
    with pytest.raises(RecordError, match="pn_2g8 has no value at ff_cold"):
        datasheet.model_results(values, rows, corners, tmp_path)


# REFUSED INPUTS

def test_missing_corner_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "PUSHING", PUSHING)
    monkeypatch.setattr(datasheet, "PHASE_NOISE_CODES", PHASE_NOISE)
    corners, rows = datasheet.read_limits()
    with pytest.raises(RecordError, match="no sweep at corner ff_cold"):
        datasheet.Run(RUN, corners, rows)
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    with pytest.raises(RecordError, match="swing has no value at ff_cold"):
        datasheet.corner_values(values, "swing", list(corners))
    with pytest.raises(SystemExit, match="ff_cold"):
        datasheet.main([str(RUN), str(tmp_path)])
    assert not list(tmp_path.iterdir())


def test_missing_files_are_refused(tmp_path):
    with pytest.raises(RecordError, match="cannot read the table of values"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(RecordError, match="cannot read the sweep table"):
        datasheet.read_sweep(tmp_path / "sweep_table.csv")
    with pytest.raises(SystemExit, match="no such run folder"):
        datasheet.main([str(tmp_path / "absent"), str(tmp_path)])


def test_garbled_sweep_is_refused(tmp_path):
    folder = copy_of_run(tmp_path)
    path = folder / "spec" / "sweep" / "tt" / "sweep_table.csv"
    lines = path.read_text().splitlines()

    path.write_text("\n".join(lines[:5] + [lines[5].replace("2.80000", "2.8x")] + lines[6:]) + "\n")
    with pytest.raises(RecordError, match=r"sweep_table.csv:6: '2.8x' is not a number"):
        datasheet.read_sweep(path)

    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RecordError, match="no run for code 15 at 1.6 V"):
        datasheet.read_sweep(path)

    path.write_text("\n".join(lines[:3] + [lines[3].replace(",1,", ",0,")] + lines[4:]) + "\n")
    with pytest.raises(RecordError, match="code 1 at 0.2 V did not oscillate"):
        datasheet.read_sweep(path)


def test_garbled_values_are_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nswing,tt,nan\n")
    with pytest.raises(RecordError, match="not a finite number"):
        datasheet.read_values(path)
    path.write_text("row,where,value\nswing,tt,2.1\nswing,tt,2.2\n")
    with pytest.raises(RecordError, match="given twice"):
        datasheet.read_values(path)
    path.write_text("row,value\nswing,2.1\n")
    with pytest.raises(RecordError, match="no column where"):
        datasheet.read_values(path)


def test_bench_figures_and_netlist(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_code0_mw = 7.1\npower_code15_mw = seven\n")
    with pytest.raises(RecordError, match="'seven' is not a number"):
        datasheet.read_figures(log, ("power_code0_mw", "power_code15_mw"))
    log.write_text("power_code0_mw = 7.1\n")
    with pytest.raises(RecordError, match="no figure power_code15_mw"):
        datasheet.read_figures(log, ("power_code0_mw", "power_code15_mw"))

    folder = tmp_path / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    folder.joinpath("cells.spice").write_text(
        "".join(f"* {cell}, extracted by the project\n" for cell in records.DRAWN) + "* vco_tail\n")
    assert records.netlist_label(tmp_path, "power", ["tt"]) == "extracted"
    folder.joinpath("cells.spice").write_text("* vco_core\n.subckt vco_core lp ln tail foot vss\n")
    assert records.netlist_label(tmp_path, "power", ["tt"]) == "schematic"


# SUPPLY PUSHING
# In the case file, code 0 at 0.2 V falls 20 MHz/V at tt, code 0 at 1.6 V 10 MHz/V, code 15 at
# 0.2 V rises 5 MHz/V and code 15 at 1.6 V falls 30 MHz/V, scaled by 1.2 at ss_cold, 0.8 at ff_hot
# and 0.9 at ff_cold. The windows before move every slope by 0.1 MHz/V, and tt's code 0 at 0.2 V by 0.5.
PUSHING = Path(__file__).parent / "cases" / "pushing.csv"
PUSHING_CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold"]


def test_pushing_slopes_and_resolution():
    table = records.read_pushing(PUSHING, PUSHING_CORNERS)
    groups = table["groups"]
    assert table["folder"] == "build/pushing"
    assert table["netlist"] == "extracted" and table["cycles"] == 20
    assert groups[("tt", 0, 0.2)]["pushing"] == pytest.approx(-20.0, abs=1e-3)
    assert groups[("tt", 15, 0.2)]["pushing"] == pytest.approx(5.0, abs=1e-3)
    assert groups[("ss_cold", 15, 1.6)]["pushing"] == pytest.approx(-36.0, abs=1e-3)
    assert groups[("ff_hot", 0, 1.6)]["pushing"] == pytest.approx(-8.0, abs=1e-3)
    assert groups[("tt", 0, 0.2)]["resolution"] == pytest.approx(0.5, abs=1e-3)
    assert groups[("ff_cold", 15, 1.6)]["resolution"] == pytest.approx(0.1, abs=1e-3)
    assert groups[("tt", 0, 0.2)]["vdds"] == [1.785, 1.8, 1.815]


def test_pushing_table_text():
    table = records.read_pushing(PUSHING, PUSHING_CORNERS)
    rows = datasheet.pushing_rows(table, PUSHING_CORNERS)
    assert len(rows) == 16
    assert rows[0] == ["tt", "0", "0.2", "1.785, 1.800, 1.815", "2.90030, 2.90000, 2.89970", "-20.0", "0.50"]
    assert rows[6] == ["ss_cold", "15", "0.2", "1.620, 1.650", "2.20000, 2.20018", "6.0", "0.10"]
    text = "\n".join(datasheet.pushing_part(table, PUSHING_CORNERS))
    assert "run folder ``build/pushing`` (extracted, pushing bench)" in text
    assert "span 30 mV of vdd" in text
    assert "resolution is at most 0.50 MHz/V" in text


def test_missing_pushing_table_is_refused(tmp_path):
    with pytest.raises(RecordError, match="cannot read the pushing table"):
        records.read_pushing(tmp_path / "pushing.csv", PUSHING_CORNERS)
    path = tmp_path / "pushing.csv"
    lines = PUSHING.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("ff_cold")) + "\n")
    with pytest.raises(RecordError, match="ff_cold code 0 at 0.2 V has 0 supplies"):
        records.read_pushing(path, PUSHING_CORNERS)


def test_garbled_pushing_table_is_refused(tmp_path):
    path = tmp_path / "pushing.csv"
    lines = PUSHING.read_text().splitlines()

    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(RecordError, match="generated line"):
        records.read_pushing(path, PUSHING_CORNERS)

    path.write_text("\n".join(lines[:4] + [lines[4].replace("2.899700000", "2.8997OO")] + lines[5:]) + "\n")
    with pytest.raises(RecordError, match=r"pushing.csv:5: '2.8997OO' is not a number"):
        records.read_pushing(path, PUSHING_CORNERS)

    path.write_text("\n".join(lines[:4] + [lines[3]] + lines[5:]) + "\n")
    with pytest.raises(RecordError, match="given twice at vdd 1.8 V"):
        records.read_pushing(path, PUSHING_CORNERS)

    path.write_text("\n".join(lines[:4] + [lines[4].rsplit(",", 1)[0]] + lines[5:]) + "\n")
    with pytest.raises(RecordError, match="wrong number of fields"):
        records.read_pushing(path, PUSHING_CORNERS)

    path.write_text("\n".join(lines + ["tt,tt,1.8,27,extracted,7,0.2,1.8,2.5,2.5,20"]) + "\n")
    with pytest.raises(RecordError, match="code 7 at 0.2 V is not in the table"):
        records.read_pushing(path, PUSHING_CORNERS)


def test_datasheet_stops_on_a_garbled_pushing_table(tmp_path, monkeypatch):
    path = tmp_path / "pushing.csv"
    path.write_text(PUSHING.read_text().replace("2.620000000", "nan"))
    output = tmp_path / "doc"
    output.mkdir()
    monkeypatch.setattr(datasheet, "PUSHING", path)
    monkeypatch.setattr(datasheet, "PHASE_NOISE_CODES", PHASE_NOISE)
    with pytest.raises(SystemExit, match="pushing.csv:7: 'nan' is not a finite number"):
        datasheet.main([str(RUN), str(output)])
    assert not list(output.iterdir())


# SUPPLY NOISE
# The case file gives each corner's code 0 at 0.9 V -120 (tt), -122 (ss_cold), -118 (ff_hot) and
# -121 dBc/Hz (ff_cold), and each code 0.2 dB less than the one before, so code 15 is 3 dB lower.
PHASE_NOISE = Path(__file__).parent / "cases" / "pn_codes.csv"


def test_supply_noise_of_a_known_case():
    # 104 MHz/V against -121 dBc/Hz: 1e6 * sqrt(2e-12.1) / 104e6 = 12.1 nV/rtHz
    assert datasheet.supply_noise(-104, -121) == pytest.approx(12.12e-9, rel=1e-3)
    assert datasheet.supply_noise(104, -121) == datasheet.supply_noise(-104, -121)
    assert datasheet.supply_noise(-208, -121) == pytest.approx(datasheet.supply_noise(-104, -121) / 2)
    assert datasheet.supply_noise(-104, -115) == pytest.approx(datasheet.supply_noise(-104, -121) * 10 ** 0.3)


def test_supply_noise_rows_put_the_tightest_first():
    pushing = records.read_pushing(PUSHING, PUSHING_CORNERS)
    noise = records.read_phase_noise(PHASE_NOISE, PUSHING_CORNERS)
    assert noise["folder"] == "build/model_records"
    assert noise["table"][("ss_cold", 15)] == pytest.approx(-125.0)
    rows = datasheet.supply_noise_rows(pushing, noise, PUSHING_CORNERS)
    assert len(rows) == 16
    # ss_cold code 15 at 1.6 V: 36 MHz/V against -125 dBc/Hz, 22.1 nV/rtHz
    assert rows[0] == ["ss_cold", "15", "1.6", "-36.0", "-125.0", "22.1"]
    densities = [float(row[-1]) for row in rows]
    assert densities == sorted(densities)
    # a quieter code 0 at ss_cold (-130 dBc/Hz through 24 MHz/V, 18.6 nV/rtHz) comes first instead
    quieter = {"folder": noise["folder"], "table": dict(noise["table"])}
    quieter["table"][("ss_cold", 0)] = -130.0
    assert datasheet.supply_noise_rows(pushing, quieter, PUSHING_CORNERS)[0] == ["ss_cold", "0", "0.2", "-24.0",
                                                                                 "-130.0", "18.6"]
    text = "\n".join(datasheet.supply_noise_part(pushing, noise, PUSHING_CORNERS))
    assert "run folder ``build/model_records``" in text


def test_missing_or_garbled_phase_noise_table_is_refused(tmp_path):
    with pytest.raises(RecordError, match="cannot read the phase-noise table"):
        records.read_phase_noise(tmp_path / "pn_codes.csv", PUSHING_CORNERS)
    path = tmp_path / "pn_codes.csv"
    lines = PHASE_NOISE.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("ff_hot,7,")) + "\n")
    with pytest.raises(RecordError, match="no phase noise for ff_hot code 7"):
        records.read_phase_noise(path, PUSHING_CORNERS)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(RecordError, match="generated line"):
        records.read_phase_noise(path, PUSHING_CORNERS)
    path.write_text("\n".join(lines[:3] + [lines[3].replace("-120.20", "-120.2x")] + lines[4:]) + "\n")
    with pytest.raises(RecordError, match="'-120.2x' is not a number"):
        records.read_phase_noise(path, PUSHING_CORNERS)
    path.write_text("\n".join(lines + [lines[2]]) + "\n")
    with pytest.raises(RecordError, match="tt code 0 is given twice"):
        records.read_phase_noise(path, PUSHING_CORNERS)
