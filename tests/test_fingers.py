from pathlib import Path

import pytest

from saklo import fingers

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if fingers.is_mosfet(line.split())}


def parameters(fields):
    return fingers.parse_parameters(fields[6:], " ".join(fields))


def test_fingers_with_swapped_drain_and_source_merge():
    merged = devices(fingers.merge(CASE.read_text().splitlines()))
    pair = parameters(merged["X0"])
    assert pair["w"] == pytest.approx(20)
    assert pair["nf"] == 2
    assert pair["as"] == pytest.approx(1.45)
    assert pair["pd"] == pytest.approx(20.58)


def test_other_gate_dummy_and_length_stay_apart():
    merged = devices(fingers.merge(CASE.read_text().splitlines()))
    assert sorted(merged) == ["X0", "X2", "X3", "X4"]
    assert parameters(merged["X4"])["l"] == pytest.approx(0.5)


def test_resistors_and_capacitors_pass_unchanged():
    lines = CASE.read_text().splitlines()
    merged = fingers.merge(lines)
    for line in lines:
        if line[:1] in "CR" or "res_high_po" in line:
            assert line in merged
    assert merged[-1] == ".ends"


def test_garbled_finger_is_refused():
    lines = CASE.read_text().splitlines()
    lines[2] = lines[2].replace("w=10", "w=ten")
    with pytest.raises(fingers.NetlistError, match="unparsed value"):
        fingers.merge(lines)


def test_finger_without_width_is_refused():
    lines = CASE.read_text().splitlines()
    lines[2] = lines[2].replace(" w=10", "")
    with pytest.raises(fingers.NetlistError, match="without w or l"):
        fingers.merge(lines)
