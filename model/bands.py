#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bands.py : bands the calibration picks, their lock points and codes
# -----------------------------------------------------------------------------
"""Bands judged, and the pump code the trim sets for each.

A band is judged when the calibration picks it for some target between
3.90 and 4.10 GHz: targets a quarter band apart, the band whose frequency
at V_CAL_M is nearest the target. It is judged at the VTUNE where it
reaches that target, with Kvco the slope of its curve there. Curves are
natural cubic splines through the tuning table's points: on a varactor's
S-shaped curve sampled 0.15 V apart their slope is within 2%, where a
monotone (Fritsch-Carlson) cubic erred by up to 7%.

The trim counts 2 GHz cycles (f_vco / 2) over 2048 REF cycles at V_CAL_A
and V_CAL_B and picks the code, 1 to 31, whose product with the count
difference lies nearest K_TARGET; a tie goes to the lower code.
"""

import math
import re

import numpy as np

F_LOW, F_HIGH = 3.90e9, 4.10e9
TRIM_WINDOW = 2048
COUNT_DIVIDER = 2
CODE_MIN, CODE_MAX = 1, 31
BITS = 5
K_TARGET_LINE = re.compile(r"^\s*parameter\s+int\s+K_TARGET\s*=\s*(\d+)\s*[;,)]?", re.M)


class BandError(ValueError):
    """A tuning table or trim that gives no judged band or no code."""


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------
def second_derivatives(v, f):
    """Natural cubic spline: the second derivative at each point."""
    n = len(v)
    h = np.diff(v)
    matrix = np.zeros((n, n))
    rhs = np.zeros(n)
    matrix[0, 0] = matrix[-1, -1] = 1.0
    for k in range(1, n - 1):
        matrix[k, k - 1:k + 2] = (h[k - 1], 2 * (h[k - 1] + h[k]), h[k])
        rhs[k] = 6 * ((f[k + 1] - f[k]) / h[k] - (f[k] - f[k - 1]) / h[k - 1])
    return np.linalg.solve(matrix, rhs)


class Curve:
    """Frequency of one band against VTUNE."""

    def __init__(self, levels, freqs, band=None):
        self.v = np.asarray(levels, dtype=float)
        self.f = np.asarray(freqs, dtype=float)
        self.band = band
        if self.v.size != self.f.size or self.v.size < 2:
            raise BandError(f"band {band}: {self.f.size} frequencies for {self.v.size} levels")
        if np.any(np.diff(self.v) <= 0):
            raise BandError(f"band {band}: VTUNE grid not ascending")
        if not np.all(np.isfinite(self.f)) or np.any(np.diff(self.f) <= 0):
            raise BandError(f"band {band}: frequency not rising with VTUNE: {list(self.f)}")
        self.m = second_derivatives(self.v, self.f)
        fine = np.linspace(self.v[0], self.v[-1], 401)
        if min(self.slope(x) for x in fine) <= 0:
            raise BandError(f"band {band}: the spline through {list(self.f)} does not rise throughout")

    def segment(self, vt):
        if not self.v[0] - 1e-9 <= vt <= self.v[-1] + 1e-9:
            raise BandError(f"band {self.band}: {vt:.4f} V outside the grid "
                            f"{self.v[0]:.3f} to {self.v[-1]:.3f} V")
        return int(np.clip(np.searchsorted(self.v, vt) - 1, 0, self.v.size - 2))

    def frequency(self, vt):
        k = self.segment(vt)
        h = self.v[k + 1] - self.v[k]
        a, b = (self.v[k + 1] - vt) / h, (vt - self.v[k]) / h
        return float(a * self.f[k] + b * self.f[k + 1]
                     + ((a ** 3 - a) * self.m[k] + (b ** 3 - b) * self.m[k + 1]) * h * h / 6)

    def slope(self, vt):
        k = self.segment(vt)
        h = self.v[k + 1] - self.v[k]
        a, b = (self.v[k + 1] - vt) / h, (vt - self.v[k]) / h
        return float((self.f[k + 1] - self.f[k]) / h
                     - (3 * a * a - 1) * h * self.m[k] / 6 + (3 * b * b - 1) * h * self.m[k + 1] / 6)

    def reaches(self, target):
        return self.f[0] <= target <= self.f[-1]

    def vtune_at(self, target):
        """VTUNE where the band reaches target (bisection on the monotone curve)."""
        if not self.reaches(target):
            raise BandError(f"band {self.band} does not reach {target / 1e9:.4f} GHz: "
                            f"{self.f[0] / 1e9:.4f} to {self.f[-1] / 1e9:.4f} GHz")
        low, high = float(self.v[0]), float(self.v[-1])
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class Level:
    """A band counted at V_CAL_M alone: the band search reads it only there.

    It stands beside the Curves in the mapping that targets and pick_band
    read; any other VTUNE, or judging it, is an error.
    """

    def __init__(self, vtune, freq, band=None):
        self.vtune, self.f_mid, self.band = float(vtune), float(freq), band
        if not math.isfinite(self.f_mid) or self.f_mid <= 0:
            raise BandError(f"band {band}: frequency {freq} at V_CAL_M not positive")

    def frequency(self, vt):
        if abs(vt - self.vtune) > 1e-9:
            raise BandError(f"band {self.band} was counted at {self.vtune:.4f} V only, "
                            f"not at {vt:.4f} V")
        return self.f_mid


# -----------------------------------------------------------------------------
# Calibration
# -----------------------------------------------------------------------------
def targets(curves, vcal_m, f_low=F_LOW, f_high=F_HIGH):
    """Targets from f_low to f_high, at most a quarter band apart.

    curves maps each band to a Curve, or to a Level where it was counted at
    V_CAL_M alone.

    A band here is the mean step between adjacent bands at V_CAL_M over the
    pairs that lie in or straddle the target range.
    """
    at_m = sorted(curve.frequency(vcal_m) for curve in curves.values())
    steps = [b - a for a, b in zip(at_m, at_m[1:]) if b >= f_low and a <= f_high]
    if not steps:
        raise BandError("no adjacent bands at V_CAL_M in or around the target range")
    band_step = float(np.mean(steps))
    if band_step <= 0:
        raise BandError("bands coincide at V_CAL_M")
    count = int(math.ceil((f_high - f_low) / (band_step / 4))) + 1
    return list(np.linspace(f_low, f_high, count)), band_step


def pick_band(curves, vcal_m, target):
    """The band whose frequency at V_CAL_M is nearest target; a tie goes to the lower band."""
    return min(sorted(curves), key=lambda band: abs(curves[band].frequency(vcal_m) - target))


def count(f_vco, f_ref, window=TRIM_WINDOW):
    """2 GHz cycles inside a gate of window REF cycles."""
    return int(math.floor(f_vco / COUNT_DIVIDER * window / f_ref))


def trim_code(dcount, k_target):
    """The code whose product with dcount lies nearest k_target."""
    if dcount <= 0:
        raise BandError(f"count difference {dcount}: the band does not tune up")
    return min(range(CODE_MIN, CODE_MAX + 1), key=lambda code: (abs(code * dcount - k_target), code))


def pump_current(code, up, dn):
    """Icp of a code: the sum of its bits' measured currents, mean of UP and DN."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise BandError(f"code {code} outside {CODE_MIN} to {CODE_MAX}")
    if len(up) != BITS or len(dn) != BITS:
        raise BandError("five UP and five DN bit currents needed")
    chosen = [k for k in range(BITS) if (code >> k) & 1]
    return 0.5 * (sum(up[k] for k in chosen) + sum(dn[k] for k in chosen))


def trim(curve, vcal_a, vcal_b, f_ref, k_target):
    """(code, dcount, secant Hz/V) of a band as the logic trims it."""
    f_a, f_b = curve.frequency(vcal_a), curve.frequency(vcal_b)
    dcount = count(f_b, f_ref) - count(f_a, f_ref)
    return trim_code(dcount, k_target), dcount, (f_b - f_a) / (vcal_b - vcal_a)


def judged(curves, vcal_a, vcal_m, vcal_b, f_ref, k_target):
    """One row for each target: band, lock VTUNE, Kvco, code and secant ratio."""
    if not vcal_a < vcal_m < vcal_b:
        raise BandError(f"calibration levels out of order: {vcal_a}, {vcal_m}, {vcal_b}")
    points, band_step = targets(curves, vcal_m)
    rows, trims = [], {}
    for target in points:
        band = pick_band(curves, vcal_m, target)
        curve = curves[band]
        if not isinstance(curve, Curve):
            raise BandError(f"band {band} is picked for {target / 1e9:.4f} GHz but was "
                            "counted at V_CAL_M only")
        if band not in trims:
            trims[band] = trim(curve, vcal_a, vcal_b, f_ref, k_target)
        code, dcount, secant = trims[band]
        vtune = curve.vtune_at(target)
        kvco = curve.slope(vtune)
        rows.append({"target": target, "band": band, "vtune": vtune, "kvco": kvco,
                     "code": code, "dcount": dcount, "secant": secant,
                     "ratio": kvco / secant, "band_step": band_step})
    return rows


def read_k_target(path):
    """K_TARGET as rtl/posqua_ctrl.sv writes it, `parameter int K_TARGET = N`."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BandError(f"K_TARGET: {error}") from None
    found = K_TARGET_LINE.findall(text)
    if len(found) != 1:
        raise BandError(f"{path}: {len(found)} lines `parameter int K_TARGET = N`, need one")
    value = int(found[0])
    if value <= 0:
        raise BandError(f"{path}: K_TARGET = {value}")
    return value
