import csv

import pytest

from saklo import table

FIELDS = ["code", "vtune_v", "oscillating", "f_ghz", "swing_vpp"]


def write_table(path, runs):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(runs)


def full_runs():
    return [{"code": code, "vtune_v": vtune, "oscillating": 1, "f_ghz": f"{2.9 - 0.05 * code - 0.1 * (vtune > 1):.5f}",
             "swing_vpp": "2.5"} for code in range(16) for vtune in (0.2, 1.6)]


def test_table_lists_both_tuning_ends(tmp_path, capsys):
    path = tmp_path / "sweep_table.csv"
    write_table(path, full_runs())
    table.main(path, markdown=True)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 18
    assert lines[2] == "| 0 | 2.9000 | 2.8000 | 2.500 | 2.500 |"
    assert lines[-1] == "| 15 | 2.1500 | 2.0500 | 2.500 | 2.500 |"


def test_table_refuses_a_missing_run(tmp_path):
    path = tmp_path / "sweep_table.csv"
    write_table(path, full_runs()[:-1])
    with pytest.raises(SystemExit, match=r"runs missing .*\(15, 1.6\)"):
        table.read_runs(path)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        table.read_runs(tmp_path / "absent.csv")
