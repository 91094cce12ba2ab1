#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py : Posqua loop gain, crossover and phase margin
# -----------------------------------------------------------------------------
"""Linear phase-domain model of the Posqua charge-pump loop.

    G(s) = (Icp / 2 pi) * Z(s) * (2 pi Kvco / s) / N * exp(-s T_ref / 2)

Z(s) is the transimpedance from the pump output to VTUNE of the whole
third-order network, with the varactors' C_VTUNE counted beside C3.
The crossover is the unity-gain frequency of G and the phase margin is
180 deg + angle G there.
"""

import argparse
import csv
import json
import math
import sys

import numpy as np

N_DIV = 32
F_REF = 125e6
T_REF = 1.0 / F_REF
I_UNIT = 60e-6
CODE_MIN, CODE_MAX = 1, 31

# filter as built in spice/lpf.sp (nominal sheet and MIM values)
FILTER = {
    "r1": 2.4e3,
    "c1": 109e-12,
    "c2": 0.49e-12,
    "r3": 0.5e3,
    "c3": 0.49e-12,
}


# -----------------------------------------------------------------------------
# Transfer functions
# -----------------------------------------------------------------------------
def filter_transimpedance(s, r1, c1, c2, r3, c3, c_vtune):
    """V(VTUNE) / I(pump) of R1-C1 || C2 || (R3 to C3 + C_VTUNE)."""
    c3_total = c3 + c_vtune
    y_zero = 1.0 / (r1 + 1.0 / (s * c1))
    y_shunt = s * c2
    y_third = 1.0 / (r3 + 1.0 / (s * c3_total))
    z_cpout = 1.0 / (y_zero + y_shunt + y_third)
    divider = 1.0 / (1.0 + s * r3 * c3_total)
    return z_cpout * divider


def open_loop_gain(f, icp, kvco, c_vtune, filt=FILTER, n=N_DIV, t_ref=T_REF):
    """G(j 2 pi f) of the loop; kvco in Hz/V, icp in A."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    z = filter_transimpedance(s, filt["r1"], filt["c1"], filt["c2"],
                              filt["r3"], filt["c3"], c_vtune)
    sampling = np.exp(-s * t_ref / 2.0)
    return (icp / (2 * math.pi)) * z * (2 * math.pi * kvco / s) / n * sampling


def crossover_and_margin(icp, kvco, c_vtune, filt=FILTER):
    """Unity-gain frequency (Hz) and phase margin (deg) of G."""
    if icp <= 0 or kvco <= 0 or c_vtune < 0:
        raise ValueError("icp and kvco must be positive, c_vtune not negative")
    f = np.logspace(4, 9, 20001)
    mag = np.abs(open_loop_gain(f, icp, kvco, c_vtune, filt))
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossing between 10 kHz and 1 GHz")
    k = below[0]
    # log-log interpolation between the samples around |G| = 1
    lf = np.log(f[k - 1:k + 1])
    lm = np.log(mag[k - 1:k + 1])
    fc = float(np.exp(lf[0] + (0.0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))
    phase = np.degrees(np.angle(open_loop_gain(fc, icp, kvco, c_vtune, filt)))
    return fc, float(180.0 + phase)


def pump_code(kvco, k_target, i_unit=I_UNIT):
    """Code whose pump current times Kvco lies nearest K_target, clamped."""
    code = int(round(k_target / (kvco * i_unit)))
    return min(max(code, CODE_MIN), CODE_MAX)


def k_target_for(f_c=4.0e6, filt=FILTER, n=N_DIV):
    """Icp * Kvco (A Hz / V) that puts the crossover near f_c, above the zero."""
    return n * 2 * math.pi * f_c / filt["r1"]


# -----------------------------------------------------------------------------
# Bands
# -----------------------------------------------------------------------------
def read_bands(path):
    """Rows of code, kvco_mhz_per_v, c_vtune_pf (and an optional secant_ratio)."""
    bands = []
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(lines):
            try:
                bands.append({
                    "code": int(row["code"]),
                    "kvco": float(row["kvco_mhz_per_v"]) * 1e6,
                    "c_vtune": float(row["c_vtune_pf"]) * 1e-12,
                    "secant_ratio": float(row.get("secant_ratio") or "nan"),
                })
            except (KeyError, ValueError) as error:
                raise ValueError(f"{path}: unreadable row {row}: {error}") from None
    if not bands:
        raise ValueError(f"{path}: no bands")
    return bands


def evaluate(bands, k_target, filt=FILTER):
    rows = []
    for band in bands:
        code = pump_code(band["kvco"], k_target)
        icp = code * I_UNIT
        fc, pm = crossover_and_margin(icp, band["kvco"], band["c_vtune"], filt)
        rows.append({**band, "pump_code": code, "icp_ma": icp * 1e3,
                     "fc_mhz": fc / 1e6, "pm_deg": pm})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bands", help="CSV: code, kvco_mhz_per_v, c_vtune_pf")
    parser.add_argument("--fc-mhz", type=float, default=4.0,
                        help="crossover the trim aims at")
    parser.add_argument("--json", help="write the per-band table here")
    args = parser.parse_args(argv)

    bands = read_bands(args.bands)
    k_target = k_target_for(args.fc_mhz * 1e6)
    rows = evaluate(bands, k_target)

    print(f"{'band':>4} {'Kvco MHz/V':>10} {'C_VTUNE pF':>10} {'code':>4} "
          f"{'Icp mA':>7} {'f_c MHz':>8} {'PM deg':>7}")
    for r in rows:
        print(f"{r['code']:>4} {r['kvco'] / 1e6:>10.1f} {r['c_vtune'] * 1e12:>10.2f} "
              f"{r['pump_code']:>4} {r['icp_ma']:>7.2f} {r['fc_mhz']:>8.2f} "
              f"{r['pm_deg']:>7.1f}")
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(rows, handle, indent=1)
    print(f"bw_min_mhz = {min(r['fc_mhz'] for r in rows):.4f}")
    print(f"bw_max_mhz = {max(r['fc_mhz'] for r in rows):.4f}")
    print(f"pm_min_deg = {min(r['pm_deg'] for r in rows):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
