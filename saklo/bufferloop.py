import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from saklo import loopgain
from saklo.measure import MeasurementError
from saklo.netlist import NetlistError
from saklo.runner import bench_env, bits, prepare, run_ngspice

RUNS = ((0, 0.2), (15, 1.6))
SIDES = ("p", "n")
POINTS_PER_DECADE = 40
F_START = 1e5
F_STOP = 1e11

# en is held low, so the core is off and the tank is a passive load on the coupling MIMs. This
# is the state in which the self-bias must settle before en, and the only one with a stable
# operating point: with en high the operating point is the core's own balance point, whose
# negative resistance would enter the buffer's loop gain as a right-half-plane tank pole.
DECK = """\
* SAKLO buffer self-bias loop, code {code}, vtune {vtune} V, side {side}, core off
.include {header}
.include {netlist}
.include {root}/cells/vco_osc.spice
.include {root}/benches/coil.spice
.param bit3={bit3} bit2={bit2} bit1={bit1} bit0={bit0} vtune={vtune} en_low=0 t_en=1
.param {probes}
.include {root}/benches/fixture_osc.spice
xcoil lp ln 0 coil

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save {saves}

* VOLTAGE INJECTION
ac dec {points} {start} {stop}
wrdata voltage.txt {saves}

* CURRENT INJECTION
alterparam zv_{side}=0
alterparam zi_{side}=1
reset
ac dec {points} {start} {stop}
wrdata current.txt {saves}
rusage all
.endc
.end
"""


def probe_buffer(text):
    """The netlist with an injection probe at each side's first-stage input.

    The probe is bench instrumentation, not part of the IP. On each side the feedback resistor's
    end at the input (inp, inn) is moved to a new node (inp_return, inn_return), and a 0 V
    source from the input to that node, with a 0 A source into it, closes the loop again. Both
    are transparent until the deck gives one of them an AC value.
    """
    lines = text.splitlines()
    output, body, inside, found = [], [], False, 0
    for raw in lines:
        line = raw.split(";")[0].split(" $ ")[0].strip()
        words = line.lower().split()
        if not inside and words[:2] == [".subckt", "vco_buffer"]:
            inside, found = True, found + 1
            output.append(raw)
            continue
        if not inside:
            output.append(raw)
            continue
        if line.startswith("+"):
            if not body:
                raise NetlistError("vco_buffer opens with a continuation line")
            body[-1] += " " + line[1:].strip()
        elif words and words[0] == ".ends":
            output.extend(_probe_body(body))
            output.append(raw)
            inside, body = False, []
        elif line and not line.startswith("*"):
            body.append(line)
    if found != 1 or inside:
        raise NetlistError(f"the netlist holds {found} complete vco_buffer subcircuits, one expected")
    return "\n".join(output) + "\n"


def _probe_body(body):
    lines = list(body)
    for side in SIDES:
        name, node = f"xrf{side}", f"in{side}"
        matches = [k for k, line in enumerate(lines) if line.split()[0].lower() == name]
        if len(matches) != 1:
            raise NetlistError(f"vco_buffer has {len(matches)} instances {name}, one expected")
        words = lines[matches[0]].split()
        pins = [k for k, word in enumerate(words[1:], start=1) if "=" not in word][:-1]
        hits = [k for k in pins if words[k].lower() == node]
        if len(hits) != 1:
            raise NetlistError(f"{name} reaches {node} with {len(hits)} terminals, one expected")
        words[hits[0]] = f"{node}_return"
        lines[matches[0]] = " ".join(words)
        lines.append(f"vprobe_{side} {node} {node}_return dc 0 ac {{zv_{side}}}")
        lines.append(f"iprobe_{side} vss {node}_return dc 0 ac {{zi_{side}}}")
    return ["* INJECTION PROBES (bench only)"] + lines


def saves(side):
    node = f"xdut.xbuf.in{side}"
    return f"v({node}) v({node}_return) i(v.xdut.xbuf.vprobe_{side})"


def loop(code, vtune, side, env):
    folder = env["folder"] / f"run_c{code:02d}_{side}"
    prepare(folder)
    for name in ("voltage.txt", "current.txt"):
        (folder / name).unlink(missing_ok=True)
    probes = " ".join(f"zv_{s}={int(s == side)} zi_{s}=0" for s in SIDES)
    (folder / "loop.sp").write_text(DECK.format(
        code=code, vtune=vtune, side=side, header=env["header"], netlist=env["probed"], root=env["root"],
        probes=probes, saves=saves(side), points=POINTS_PER_DECADE, start=F_START, stop=F_STOP, **bits(code)))
    run_ngspice(folder, "loop.sp", folder / "loop.log", analysis="AC analysis time")

    node = f"v(xdut.xbuf.in{side})"
    names = [node, f"v(xdut.xbuf.in{side}_return)", f"i(v.xdut.xbuf.vprobe_{side})"]
    voltage = loopgain.read_ac(folder / "voltage.txt", names)
    current = loopgain.read_ac(folder / "current.txt", names)
    if len(voltage["frequency"]) != len(current["frequency"]):
        raise MeasurementError(f"{folder}: the two injections have different frequency points")
    gain = loopgain.tian_loop_gain(voltage[names[0]], voltage[names[1]], current[names[2]])
    with open(folder / "loop_gain.csv", "w") as out:
        out.write("frequency,magnitude,phase_deg\n")
        for f, t in zip(voltage["frequency"], gain):
            out.write(f"{f:.6e},{abs(t):.6e},{np.degrees(np.angle(t)):.3f}\n")
    margin, f_unity = loopgain.phase_margin(voltage["frequency"], gain)
    return margin, f_unity, abs(gain[0])


def main():
    env = bench_env()
    try:
        probed = probe_buffer(Path(env["netlist"]).read_text())
    except (OSError, NetlistError) as error:
        print(f"buffer loop not measured: {error}", file=sys.stderr)
        return 1
    env["probed"] = env["folder"] / "probed.spice"
    env["probed"].write_text(probed)

    jobs = [(code, vtune, side) for code, vtune in RUNS for side in SIDES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(loop, *job, env) for job in jobs}
    margins, failed = {}, False
    for (code, vtune, side), future in futures.items():
        try:
            margin, f_unity, dc_gain = future.result()
        except Exception as error:
            print(f"buffer loop of code {code}, side {side} not measured: {error}", file=sys.stderr)
            failed = True
            continue
        margins[(code, side)] = (margin, f_unity)
        print(f"pm_code{code}_{side}_deg = {margin:.4g}")
        print(f"unity_code{code}_{side}_ghz = {f_unity / 1e9:.4g}")
        print(f"dc_gain_code{code}_{side} = {dc_gain:.4g}")
    if failed:
        return 1
    (code, side), margin, f_unity = loopgain.worst_margin(margins)
    print(f"# worst: code {code}, side {side}")
    print(f"pm_deg = {margin:.4g}")
    print(f"unity_ghz = {f_unity / 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
