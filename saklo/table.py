import csv
import sys


def main(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: no runs")
    by_run = {(int(row["code"]), float(row["vtune_v"])): row for row in rows}
    print(f"{'code':>4}  {'f at 0.2 V':>11}  {'f at 1.6 V':>11}  {'swing 0.2 V':>11}  {'swing 1.6 V':>11}")
    for code in range(16):
        low, high = by_run[(code, 0.2)], by_run[(code, 1.6)]
        cells = []
        for row in (low, high):
            cells.append(f"{float(row['f_ghz']):8.4f} GHz" if row["oscillating"] == "1" else "   no osc.")
        for row in (low, high):
            cells.append(f"{float(row['swing_vpp']):8.3f} Vpp" if row["oscillating"] == "1" else "          -")
        print(f"{code:>4}  " + "  ".join(cells))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m saklo.table SWEEP_TABLE.csv")
    main(sys.argv[1])
