#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_tuning.py : tuning curves of the loaded qvco, one PNG
# -----------------------------------------------------------------------------
"""Plot every band's tuning curve from the tuning bench's CSV files.

usage: plot_tuning.py OUT.png CORNER=tuning_curves.csv [CORNER=...]

The bench counts each band at the ends of the VTUNE range, so each band
shows as a line between its two counts; a CSV with more levels per band
(from tuning.curves) draws them all.
"""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    curves = defaultdict(list)
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                curves[int(row["code"])].append((float(row["vtune_v"]), float(row["f_ghz"])))
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise SystemExit(f"plot_tuning.py: {path}: {error}") from None
    if not curves or any(len(points) < 2 for points in curves.values()):
        raise SystemExit(f"plot_tuning.py: no complete curves in {path}")
    return curves


def main(argv):
    if len(argv) < 2 or any("=" not in a for a in argv[1:]):
        raise SystemExit(__doc__)
    out = argv[0]
    runs = [a.split("=", 1) for a in argv[1:]]
    fig, axes = plt.subplots(1, len(runs), figsize=(max(4.4, 3.2 * len(runs)), 3.6), sharey=True,
                             squeeze=False)
    for ax, (corner, path) in zip(axes[0], runs):
        curves = read(path)
        top = max(curves)
        for code, points in sorted(curves.items()):
            v, f = zip(*sorted(points))
            ax.plot(v, f, lw=0.7, marker=".", ms=2.5, color=plt.cm.viridis(code / max(top, 1)))
        ax.axhspan(3.90, 4.10, color="grey", alpha=0.15)
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("VTUNE (V)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("f (GHz), band 0 at the top")
    fig.suptitle("Loaded qvco bands at the counted VTUNE levels, transistors (qvco extracted), "
                 "tuning bench", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
