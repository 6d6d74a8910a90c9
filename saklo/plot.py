import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from saklo.table import read_runs


def main(path, output, title):
    by_run = read_runs(path)
    codes = list(range(16))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in codes:
        low, high = by_run[(code, 0.2)], by_run[(code, 1.6)]
        axes.plot([code, code], [float(high["f_ghz"]), float(low["f_ghz"])], color="tab:blue", linewidth=4)
    axes.plot(codes, [float(by_run[(code, 0.2)]["f_ghz"]) for code in codes], "v", color="tab:blue",
              label="vtune 0.2 V")
    axes.plot(codes, [float(by_run[(code, 1.6)]["f_ghz"]) for code in codes], "^", color="tab:orange",
              label="vtune 1.6 V")
    axes.axhspan(2.1, 2.8, color="0.9", zorder=0, label="2.1 to 2.8 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xticks(codes)
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m saklo.plot SWEEP_TABLE.csv OUTPUT.png TITLE")
    main(*sys.argv[1:])
