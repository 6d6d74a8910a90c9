import re
from pathlib import Path

import pytest

from saklo.netlist import read_subcircuits, transistors

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "blocks" / "vco_prescaler_tb.sp"
PORTS = ["clk_in", "fdiv", "off", "vdd", "vss"]


def bench_devices(path):
    """(instance, drain, gate, source, bulk) rows of the bench's device-voltage list."""
    rows = []
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"set terminals = \( \$terminals (.*) \)", line.strip())
        if match:
            words = match.group(1).split()
            if len(words) != 5:
                raise ValueError(f"{path}: a device needs an instance and four nets: {line.strip()}")
            rows.append(tuple(words))
    if not rows:
        raise ValueError(f"{path}: no device list")
    return rows


def cell_devices():
    cells = read_subcircuits([ROOT / "cells" / "vco_prescaler.spice", ROOT / "cells" / "vco_clkin.spice"])
    return [(name, *pins) for name, _, pins in transistors(cells, "vco_prescaler", "xdut", PORTS)]


def test_bench_lists_every_device_of_the_cells():
    rows = bench_devices(BENCH)
    assert len(rows) == len(set(rows))
    assert sorted(rows) == sorted(cell_devices())


def test_a_device_left_out_is_seen(tmp_path):
    kept = [line for line in BENCH.read_text().splitlines() if "$terminals xdut.xm3.xnin " not in line]
    (tmp_path / "tb.sp").write_text("\n".join(kept))
    assert len(bench_devices(tmp_path / "tb.sp")) == len(cell_devices()) - 1
    assert sorted(bench_devices(tmp_path / "tb.sp")) != sorted(cell_devices())


def test_swapped_terminals_are_seen(tmp_path):
    text = BENCH.read_text().replace("$terminals xdut.xm1.xnip xdut.m1n xdut.s1n xdut.xm1.tail",
                                     "$terminals xdut.xm1.xnip xdut.s1n xdut.m1n xdut.xm1.tail")
    (tmp_path / "tb.sp").write_text(text)
    assert sorted(bench_devices(tmp_path / "tb.sp")) != sorted(cell_devices())


def test_a_garbled_row_fails(tmp_path):
    (tmp_path / "tb.sp").write_text("set terminals = ( $terminals xdut.xm1.xnin xdut.m1p vss vss )\n")
    with pytest.raises(ValueError):
        bench_devices(tmp_path / "tb.sp")


def test_a_deck_without_the_list_fails(tmp_path):
    (tmp_path / "tb.sp").write_text("* no devices\n")
    with pytest.raises(ValueError):
        bench_devices(tmp_path / "tb.sp")
    with pytest.raises(FileNotFoundError):
        bench_devices(tmp_path / "missing.sp")
