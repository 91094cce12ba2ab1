#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_tuning.py : tuning curves of the loaded qvco, one PNG
# -----------------------------------------------------------------------------
"""Plot every band's tuning curve from the tuning bench's CSV files.

usage: plot_tuning.py OUT.png CORNER=tuning_curves.csv [CORNER=...]
"""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["code"])].append((float(row["vtune_v"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"plot_tuning.py: no curves in {path}")
    return curves


def main(argv):
    if len(argv) < 2 or any("=" not in a for a in argv[1:]):
        raise SystemExit(__doc__)
    out = argv[0]
    runs = [a.split("=", 1) for a in argv[1:]]
    fig, axes = plt.subplots(1, len(runs), figsize=(max(4.4, 3.2 * len(runs)), 3.6), sharey=True,
                             squeeze=False)
    for ax, (corner, path) in zip(axes[0], runs):
        for code, points in sorted(read(path).items()):
            v, f = zip(*sorted(points))
            ax.plot(v, f, lw=0.7, color=plt.cm.viridis(code / 31))
        ax.axhspan(3.90, 4.10, color="grey", alpha=0.15)
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("VTUNE (V)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("f (GHz), bands 0 (top) to 31")
    fig.suptitle("Loaded qvco tuning, transistors (schematic), tuning bench", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
