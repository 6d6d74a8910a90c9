import csv
import sys


def read_runs(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"{path}: cannot read the sweep table ({error.strerror})")
    if not rows:
        sys.exit(f"{path}: no runs")
    by_run = {(int(row["code"]), float(row["vtune_v"])): row for row in rows}
    missing = [(code, vtune) for code in range(16) for vtune in (0.2, 1.6) if (code, vtune) not in by_run]
    if missing:
        sys.exit(f"{path}: runs missing for (code, vtune) {missing}")
    return by_run


def cells(by_run, code):
    low, high = by_run[(code, 0.2)], by_run[(code, 1.6)]
    frequencies = [f"{float(row['f_ghz']):.4f}" if row["oscillating"] == "1" else "no osc." for row in (low, high)]
    swings = [f"{float(row['swing_vpp']):.3f}" if row["oscillating"] == "1" else "-" for row in (low, high)]
    return frequencies + swings


def main(path, markdown=False):
    by_run = read_runs(path)
    if markdown:
        print("| code | f at 0.2 V (GHz) | f at 1.6 V (GHz) | swing at 0.2 V (Vpp) | swing at 1.6 V (Vpp) |")
        print("|---:|---:|---:|---:|---:|")
        for code in range(16):
            print(f"| {code} | " + " | ".join(cells(by_run, code)) + " |")
        return
    print(f"{'code':>4}  {'f at 0.2 V':>11}  {'f at 1.6 V':>11}  {'swing 0.2 V':>11}  {'swing 1.6 V':>11}")
    for code in range(16):
        f_low, f_high, s_low, s_high = cells(by_run, code)
        print(f"{code:>4}  {f_low:>7} GHz  {f_high:>7} GHz  {s_low:>7} Vpp  {s_high:>7} Vpp")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--markdown"]
    if len(arguments) != 1:
        sys.exit("usage: python3 -m saklo.table SWEEP_TABLE.csv [--markdown]")
    main(arguments[0], markdown="--markdown" in sys.argv[1:])
