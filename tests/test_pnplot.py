import csv

import pytest

from saklo import pnplot, records

CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold"]


def write_tables(top, codes=range(16)):
    for index, corner in enumerate(CORNERS):
        folder = top / "spec" / "model" / corner
        folder.mkdir(parents=True)
        with open(folder / "model_table.csv", "w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["point", "code", "vtune_v", "f_model_ghz", "pn_total_dbc"])
            for code in codes:
                writer.writerow(["centre", code, "0.900", f"{2.9 - 0.05 * code:.5f}", f"{-120 - index - 0.1 * code:.2f}"])
            writer.writerow(["2g8", 1, "0.512", "2.80000", "-110.00"])


def test_band_centres_reach_the_datasheet_reader(tmp_path):
    write_tables(tmp_path / "run")
    output = tmp_path / "pn_codes.csv"
    pnplot.write_codes(tmp_path / "run", output, "python3 -m saklo.pnplot run doc")
    noise = records.read_phase_noise(output, CORNERS)
    assert noise["folder"] == str(tmp_path / "run")
    assert noise["table"][("tt", 0)] == pytest.approx(-120.0)
    assert noise["table"][("ff_cold", 15)] == pytest.approx(-124.5)
    assert len(noise["table"]) == 64


def test_a_missing_band_centre_is_refused(tmp_path):
    write_tables(tmp_path / "run", codes=range(15))
    with pytest.raises(pnplot.PlotError, match="not codes 0 to 15"):
        pnplot.write_codes(tmp_path / "run", tmp_path / "pn_codes.csv", "command")
    with pytest.raises(pnplot.PlotError, match="no model results for corner tt"):
        pnplot.write_codes(tmp_path / "absent", tmp_path / "pn_codes.csv", "command")
