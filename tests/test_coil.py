import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.4e9

DECK = """\
Bench coil alone at the terminals
.include {coil}
.temp {temp}
xcoil lp ln 0 {subckt}
iprobe ln lp dc 0 ac 1
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let z = v(lp) - v(ln)
let zreal = real(z)
let zimag = imag(z)
echo "zreal = $&zreal"
echo "zimag = $&zimag"
.endc
.end
"""


def terminal_impedance(folder, subckt="coil", temp=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / f"{subckt}_{temp}.sp"
    deck.write_text(DECK.format(coil=ROOT / "benches" / "coil.spice", subckt=subckt, temp=temp,
                                frequency=FREQUENCY))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(zreal|zimag) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(values) == {"zreal", "zimag"}, f"no impedance printed:\n{result.stdout}"
    return float(values["zreal"]), float(values["zimag"])


def test_coil_q_and_inductance_at_the_terminals(tmp_path):
    real, imag = terminal_impedance(tmp_path)
    q = imag / real
    inductance = imag / (2 * math.pi * FREQUENCY)
    assert q == pytest.approx(10, rel=0.05)
    assert inductance == pytest.approx(3.0e-9, rel=0.05)


def test_noisy_coil_has_the_same_winding(tmp_path):
    quiet = terminal_impedance(tmp_path, "coil")
    noisy = terminal_impedance(tmp_path, "coil_noisy")
    assert noisy == pytest.approx(quiet, rel=1e-6)


def test_coil_loss_follows_copper(tmp_path):
    cold = terminal_impedance(tmp_path, temp=-40)[0]
    hot = terminal_impedance(tmp_path, temp=105)[0]
    assert hot / cold == pytest.approx((1 + 3.9e-3 * 78) / (1 - 3.9e-3 * 67), rel=0.03)
