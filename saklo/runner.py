import os
import re
import subprocess
from pathlib import Path

# The kit's model cards need HSPICE compatibility (agauss and friends).
SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


class SimulationError(Exception):
    """ngspice failed on a run."""


def prepare(folder):
    """Make a run folder with the one-thread, HSPICE-compatible .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


def bits(code):
    return {f"bit{k}": code >> k & 1 for k in range(4)}


def run_ngspice(folder, deck, log, analysis="Accepted timepoints"):
    """Run one deck in its folder and return the log, refusing a run that failed or did not finish."""
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if status != 0 or errors or (analysis and analysis not in text):
        raise SimulationError(f"{log}: ngspice failed ({errors[0].strip() if errors else 'exit ' + str(status)})")
    return text


def bench_env():
    """What signoff hands a command bench: project root, run folder, corner header, netlist, vdd and
    the divider's supply, which every corner sets."""
    return {
        "root": Path.cwd(),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vdd_div": float(os.environ["SIGNOFF_VDD_DIV"]),
    }
