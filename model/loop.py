#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py : Posqua loop gain, crossover and phase margin
# -----------------------------------------------------------------------------
"""Linear phase-domain model of the Posqua charge-pump loop.

    G(s) = (k_pd Icp / 2 pi) * Z(s) * (2 pi Kvco / s) / N * exp(-s T_ref / 2)

k_pd is the detector's small-signal gain as a share of Icp, measured with
the filter free on the pump's output (benches/pump.py): the pump delivers
less than Icp times the phase error into the filter.

Z(s) is the transimpedance from the pump output to the varactors of the
whole third-order network: R1 in series with C1, C2 shunt, R3 to VTUNE,
C3 at VTUNE, and C_VTUNE behind the varactor feed resistance R_feed (both
tanks in parallel). The oscillator follows the voltage on C_VTUNE.
Bandwidth is the unity-gain frequency of G and the phase margin is
180 deg + angle G there; the closed-loop -3 dB bandwidth is printed beside.

Every figure comes from a parameter file that the model bench measured at
one corner (model/params.py); K_TARGET is read from the control logic.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bands as bandlib  # noqa: E402
import params as paramlib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONTROL = os.path.join(ROOT, "rtl", "posqua_ctrl.sv")
N_DIV = 32
F_REF = 125e6
SWEEP = np.logspace(4, 9.5, 22001)      # 10 kHz to 3.2 GHz
VTUNE_RANGE = (0.40, 1.30)              # the pump's matched range (architecture, cp)


# -----------------------------------------------------------------------------
# Transfer functions
# -----------------------------------------------------------------------------
def filter_transimpedance(s, filt, c_vtune, r_feed):
    """V(varactors) / I(pump) at complex frequency s.

    filt holds r1, c1, c2, r3, c3 (ohm, F); c_vtune (F) sits behind
    r_feed (ohm) from VTUNE.
    """
    y_zero = 1.0 / (filt["r1"] + 1.0 / (s * filt["c1"]))
    y_shunt = s * filt["c2"]
    y_vtune = s * filt["c3"] + 1.0 / (r_feed + 1.0 / (s * c_vtune))
    z_third = filt["r3"] + 1.0 / y_vtune
    z_cpout = 1.0 / (y_zero + y_shunt + 1.0 / z_third)
    to_vtune = (1.0 / y_vtune) / z_third
    to_varactor = 1.0 / (1.0 + s * r_feed * c_vtune)
    return z_cpout * to_vtune * to_varactor


def open_loop_gain(f, icp, kvco, c_vtune, r_feed, filt, n=N_DIV, f_ref=F_REF):
    """G(j 2 pi f); f in Hz, icp in A, kvco in Hz/V."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    z = filter_transimpedance(s, filt, c_vtune, r_feed)
    sampling = np.exp(-s / (2.0 * f_ref))
    return (icp / (2 * math.pi)) * z * (2 * math.pi * kvco / s) / n * sampling


def check_inputs(icp, kvco, c_vtune, r_feed, filt):
    if icp <= 0 or kvco <= 0 or c_vtune <= 0 or r_feed < 0:
        raise ValueError(f"icp, kvco and c_vtune must be positive and r_feed not negative: "
                         f"{icp}, {kvco}, {c_vtune}, {r_feed}")
    if any(filt[name] <= 0 for name in ("r1", "c1", "c2", "r3", "c3")):
        raise ValueError(f"filter values must be positive: {filt}")


def first_crossing(f, value, level):
    """Frequency where value first falls below level, log-log interpolated."""
    below = np.nonzero(value < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no crossing of {level:.3g} between {f[0]:.3g} and {f[-1]:.3g} Hz")
    k = below[0]
    lf, lv = np.log(f[k - 1:k + 1]), np.log(value[k - 1:k + 1])
    return float(np.exp(lf[0] + (math.log(level) - lv[0]) * (lf[1] - lf[0]) / (lv[1] - lv[0])))


def crossover_and_margin(icp, kvco, c_vtune, r_feed, filt, n=N_DIV, f_ref=F_REF):
    """Unity-gain frequency (Hz) of G and the phase margin (deg) there."""
    check_inputs(icp, kvco, c_vtune, r_feed, filt)
    gain = np.abs(open_loop_gain(SWEEP, icp, kvco, c_vtune, r_feed, filt, n, f_ref))
    fc = first_crossing(SWEEP, gain, 1.0)
    phase = np.degrees(np.angle(open_loop_gain(fc, icp, kvco, c_vtune, r_feed, filt, n, f_ref)))
    return fc, float(180.0 + phase)


def closed_loop_bandwidth(icp, kvco, c_vtune, r_feed, filt, n=N_DIV, f_ref=F_REF):
    """-3 dB frequency of G / (1 + G), above any peaking."""
    check_inputs(icp, kvco, c_vtune, r_feed, filt)
    g = open_loop_gain(SWEEP, icp, kvco, c_vtune, r_feed, filt, n, f_ref)
    return first_crossing(SWEEP, np.abs(g / (1.0 + g)), 1.0 / math.sqrt(2.0))


# -----------------------------------------------------------------------------
# Bands judged
# -----------------------------------------------------------------------------
def band_curves(values, bands):
    """A curve of each band, on its finer grid where it has one."""
    levels = paramlib.grid(values)
    result = {}
    for band in bands:
        fine = paramlib.fine_curve(values, band)
        result[band] = bandlib.Curve(*(fine or (levels, paramlib.curve(values, band))), band)
    return result


def search_bands(values):
    """What the band search reads of every band: a Curve where the band has
    one, a Level at V_CAL_M where it was counted there alone."""
    bands = band_curves(values, paramlib.bands_present(values))
    bands.update({b: bandlib.Level(values["vcal_m"], f, b)
                  for b, f in paramlib.mid_only(values).items()})
    partial = sorted({int(name.split("_")[1]) for name in values
                      if name.startswith("f_") and name.count("_") == 2} - set(bands))
    if partial:
        raise paramlib.ParamsError(f"bands {partial} have part of a curve and no fm_B")
    return bands


def detector_gain(values):
    """k_pd of a parameter set: measured, positive and at most 1.5."""
    paramlib.need(values, ["k_pd"])
    k_pd = values["k_pd"]
    if not 0.0 < k_pd <= 1.5:
        raise paramlib.ParamsError(f"k_pd {k_pd} is not a detector gain (0 to 1.5 of Icp)")
    return k_pd


def judge_row(row, values, curve, icp, k_pd=None):
    """Crossover, margin and closed-loop bandwidth of one judged point;
    icp is the code's current, which the detector delivers times k_pd (the
    parameter set's, unless the point's own is given)."""
    name = f"cv_{row['band']}"
    paramlib.need(values, [name, "r_feed", "n_div", "f_ref"])
    filt = paramlib.filter_values(values)
    c_vtune, r_feed = values[name], values["r_feed"]
    n, f_ref = values["n_div"], values["f_ref"]
    if k_pd is None:
        k_pd = detector_gain(values)
    elif not 0.0 < k_pd <= 1.5:
        raise paramlib.ParamsError(f"k_pd {k_pd} is not a detector gain (0 to 1.5 of Icp)")
    fc, pm = crossover_and_margin(k_pd * icp, row["kvco"], c_vtune, r_feed, filt, n, f_ref)
    f3db = closed_loop_bandwidth(k_pd * icp, row["kvco"], c_vtune, r_feed, filt, n, f_ref)
    return {**row, "icp": icp, "k_pd": k_pd, "c_vtune": c_vtune, "fc": fc, "pm": pm,
            "f3db": f3db}


def evaluate(values, k_target, gains=None):
    """Every judged point of one corner's parameter set; gains maps a point's
    (code, VTUNE) to the pump's gain measured there, where it was."""
    curves = search_bands(values)
    if not any(isinstance(c, bandlib.Curve) for c in curves.values()):
        raise bandlib.BandError("no whole band curve in the parameter set")
    up, dn = paramlib.bit_currents(values)
    rows = bandlib.judged(curves, values["vcal_a"], values["vcal_m"], values["vcal_b"],
                          values["f_ref"], k_target)
    gains = gains or {}
    return [judge_row(row, values, curves[row["band"]],
                      bandlib.pump_current(row["code"], up, dn),
                      gains.get((row["code"], row["vtune"]))) for row in rows]


def cross_temperature(trimmed, running, k_target):
    """Points judged and trimmed with one set, run with another.

    The band and code stay as the calibration set them in `trimmed`; in
    `running` the loop locks the same band at the same target, at its own
    VTUNE, Kvco, C_VTUNE, pump current and filter. Where that lock point lies
    outside VTUNE_RANGE, the loop holds the band only until VTUNE reaches the
    range's end as the temperature moves; the row is judged there, with
    held = False (past it the count shows loss of lock and the logic
    calibrates again at the new temperature).
    """
    curves = search_bands(trimmed)
    rows = bandlib.judged(curves, trimmed["vcal_a"], trimmed["vcal_m"], trimmed["vcal_b"],
                          trimmed["f_ref"], k_target)
    up, dn = paramlib.bit_currents(running)
    low, high = VTUNE_RANGE
    result = []
    for row in rows:
        curve = band_curves(running, [row["band"]])[row["band"]]
        f_low, f_high = curve.frequency(low), curve.frequency(high)
        if f_low <= row["target"] <= f_high:
            vtune, held = curve.vtune_at(row["target"]), True
        else:
            vtune, held = (low if row["target"] < f_low else high), False
        moved = {**row, "vtune": vtune, "kvco": curve.slope(vtune), "held": held}
        result.append(judge_row(moved, running, curve,
                                bandlib.pump_current(row["code"], up, dn)))
    return result


def summary(rows):
    return {
        "bw_min_mhz": min(r["fc"] for r in rows) / 1e6,
        "bw_max_mhz": max(r["fc"] for r in rows) / 1e6,
        "pm_min_deg": min(r["pm"] for r in rows),
        "bw3db_min_mhz": min(r["f3db"] for r in rows) / 1e6,
        "bw3db_max_mhz": max(r["f3db"] for r in rows) / 1e6,
        "slope_to_secant_min": min(r["ratio"] for r in rows),
        "slope_to_secant_max": max(r["ratio"] for r in rows),
        "code_min": min(r["code"] for r in rows),
        "code_max": max(r["code"] for r in rows),
    }


def table(rows):
    lines = [f"{'target GHz':>10} {'band':>4} {'VTUNE V':>7} {'Kvco MHz/V':>10} "
             f"{'slope/sec':>9} {'dcount':>6} {'code':>4} {'Icp mA':>7} {'k_pd':>5} {'C_VT pF':>7} "
             f"{'f_c MHz':>7} {'PM deg':>6} {'f_3dB MHz':>9}"]
    for r in rows:
        lines.append(f"{r['target'] / 1e9:>10.4f} {r['band']:>4d} {r['vtune']:>7.4f} "
                     f"{r['kvco'] / 1e6:>10.1f} {r['ratio']:>9.3f} {r['dcount']:>6d} "
                     f"{r['code']:>4d} {r['icp'] * 1e3:>7.3f} {r['k_pd']:>5.3f} {r['c_vtune'] * 1e12:>7.3f} "
                     f"{r['fc'] / 1e6:>7.3f} {r['pm']:>6.1f} {r['f3db'] / 1e6:>9.3f}"
                     + ("" if r.get("held", True) else "  at range end"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop bandwidth and margin of every judged band")
    parser.add_argument("params", help="params.txt that the model bench wrote")
    parser.add_argument("--control", default=CONTROL, help="SystemVerilog file holding K_TARGET")
    args = parser.parse_args(argv)
    try:
        values = paramlib.read(args.params)
        k_target = bandlib.read_k_target(args.control)
        rows = evaluate(values, k_target)
    except (paramlib.ParamsError, bandlib.BandError, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    print(f"K_TARGET = {k_target}")
    print(table(rows))
    for name, value in summary(rows).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
