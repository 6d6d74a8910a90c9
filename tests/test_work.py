import pytest

from saklo import work

NGSPICE = "\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * run at tt\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_points_of_each_transient_add():
    text = NGSPICE + "Accepted timepoints = 3769\nrusage\nAccepted timepoints = 31\n"
    assert work.accepted_points(text) == 3800


def test_runs_and_points_by_bench_corner_and_fault(tmp_path):
    top = tmp_path / "saklo"
    write(top / "spec/sweep/tt/run_c00_v0.2/run.log", NGSPICE + "Accepted timepoints = 1000\n")
    write(top / "spec/sweep/tt/run_c01_v0.2/run.log", NGSPICE + "Accepted timepoints = 3000\n")
    write(top / "spec/sweep/tt/command.log", "runs_oscillating = 32\n")
    write(top / "spec/power/ff_hot/run.log", NGSPICE + "Accepted timepoints = 5\nAccepted timepoints = 7\n")
    write(top / "spec/startup/tt_sample_3/run.log", NGSPICE + "Accepted timepoints = 20\n")
    write(top / "spec/model/tt/noise_c00/run.log", NGSPICE)
    write(top / "faults/well_resistor/run/spec/model/tt/tran/run.log", NGSPICE + "Accepted timepoints = 400\n")
    totals = work.count([top])
    assert totals[("saklo", "spec", "sweep", "tt")] == [2, 4000]
    assert totals[("saklo", "spec", "power", "ff_hot")] == [1, 12]
    assert totals[("saklo", "spec", "startup", "tt samples")] == [1, 20]
    assert totals[("saklo", "spec", "model", "tt")] == [1, 0]
    assert totals[("saklo", "fault well_resistor", "model", "tt")] == [1, 400]
    text = work.table(totals)
    assert "total saklo spec: 5 ngspice runs, 4032 accepted time points" in text
    assert "total saklo faults: 1 ngspice runs, 400 accepted time points" in text
    assert "total all all: 6 ngspice runs, 4432 accepted time points" in text


def test_a_missing_or_empty_folder_is_refused(tmp_path):
    with pytest.raises(work.WorkError, match="no such run folder"):
        work.count([tmp_path / "absent"])
    write(tmp_path / "saklo/spec/sweep/tt/command.log", "runs_oscillating = 32\n")
    with pytest.raises(work.WorkError, match="holds no ngspice log"):
        work.count([tmp_path / "saklo"])


def test_a_log_outside_a_bench_folder_is_refused(tmp_path):
    write(tmp_path / "saklo/stray/run.log", NGSPICE + "Accepted timepoints = 9\n")
    with pytest.raises(work.WorkError, match="not under a spec folder"):
        work.count([tmp_path / "saklo"])
