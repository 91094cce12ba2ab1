#!/usr/bin/env python3
"""Spread of the loop bandwidth after trim, split by cause.

With R1 dominant at the crossover,

    f_c ~ g_pd * Icp * Kvco * R1 / (2 pi N),

and the trim sets the code so that code * dcount is nearest K_TARGET, where
dcount counts the band's secant between V_CAL_A and V_CAL_B over the trim's
window. Writing Icp = code * I_u and Kvco = (slope/secant) * secant,

    f_c ~ g_pd * (slope/secant) * (code * dcount / K_TARGET)
          * (K_TARGET * I_u * R1 / (dV_CAL * window)) * shape

where the fourth factor is the corner's (the unit current against the
calibration levels' spacing, with R1 at the corner) and `shape` is what the
first-order form leaves out (the filter's poles, C_VTUNE behind r_feed), taken
as f_c divided by the rest. Each factor's spread over every point judged at
the corners given is printed as its least and greatest against their
geometric mean, with the bandwidth's own.

Input: for each corner, the model bench's params.txt and its printed log
(the loop.py table with g_pd at each point judged), as the sign-off run or
`signoff sim ... model` writes them (CORNER/params.txt, CORNER/command.log).
"""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params as paramlib  # noqa: E402

ROW = re.compile(r"^\s*(\d\.\d{4})\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+(\d+)\s+(\d+)"
                 r"\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$")
K_LINE = re.compile(r"^K_TARGET = (\d+)\s*$", re.M)
FACTORS = ("g_pd", "slope/secant", "code quantisation", "corner (I_u R1 / dV_CAL)", "shape")


class SplitError(Exception):
    pass


def read_rows(log):
    text = Path(log).read_text()
    k = K_LINE.search(text)
    if not k:
        raise SplitError(f"{log}: no 'K_TARGET = n' line")
    rows = []
    for line in text.splitlines():
        m = ROW.match(line)
        if m:
            f = m.groups()
            rows.append({"code": int(f[6]), "dcount": int(f[5]), "ratio": float(f[4]),
                         "k_pd": float(f[8]), "fc": float(f[10]) * 1e6})
    if not rows:
        raise SplitError(f"{log}: no row of the loop table")
    return int(k.group(1)), rows


def factors(values, k_target, row):
    corner = k_target * values["i_unit"] * values["r1"] / (values["vcal_b"] - values["vcal_a"])
    parts = {"g_pd": row["k_pd"], "slope/secant": row["ratio"],
             "code quantisation": row["code"] * row["dcount"] / k_target,
             "corner (I_u R1 / dV_CAL)": corner}
    parts["shape"] = row["fc"] / math.prod(parts.values())
    return parts


def spread(values):
    mean = math.exp(sum(math.log(v) for v in values) / len(values))
    return min(values) / mean - 1.0, max(values) / mean - 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="model bench folders, CORNER/params.txt and CORNER/command.log")
    args = parser.parse_args(argv)
    table = {name: [] for name in FACTORS}
    bandwidth = []
    try:
        for folder in args.folders:
            folder = Path(folder)
            values = paramlib.read(folder / "params.txt")
            k_target, rows = read_rows(folder / "command.log")
            for row in rows:
                for name, value in factors(values, k_target, row).items():
                    table[name].append(value)
                bandwidth.append(row["fc"])
    except (OSError, KeyError, paramlib.ParamsError, SplitError) as error:
        print(f"bw_split.py: {error}", file=sys.stderr)
        return 1
    print(f"points judged: {len(bandwidth)} in {len(args.folders)} folders")
    low, high = spread(bandwidth)
    print(f"bandwidth {min(bandwidth) / 1e6:.3f} to {max(bandwidth) / 1e6:.3f} MHz: "
          f"{100 * low:+.1f} to {100 * high:+.1f} %")
    for name in FACTORS:
        low, high = spread(table[name])
        print(f"{name:>26}: {100 * low:+.1f} to {100 * high:+.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
