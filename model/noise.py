#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# noise.py : random-jitter estimate through the loop transfer functions
# -----------------------------------------------------------------------------
"""Random-jitter budget of the locked loop (an estimate).

Every source is turned into the output's timing-noise density S_x(f) in
s^2/Hz and shaped by the loop, with G from model/loop.py:

    H = G / (1 + G)      pump, detector and divider (input-referred timing)
    E = 1 / (1 + G)      qvco, filter and varactor feed (at the oscillator)
    1                    output buffer

    qvco      S_x = |E|^2 S_phi / (2 pi f0)^2
    pump      S_x = |H|^2 S_i,eff (T_ref / Icp)^2
    filter    S_x = |E|^2 (Kvco / f)^2 S_v / (2 pi f0)^2
    edges     S_x = (t_tr / 2)^2 S_i,flicker / I^2 + S_i,white t_tr / (I^2 f_edge)

rj is the root of the integral of the sum from 10 kHz to 40 MHz. The
reference's own phase noise is left out and stated apart.
"""

import argparse
import importlib.util
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bands as bandlib  # noqa: E402
import loop as looplib  # noqa: E402
import params as paramlib  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_LOW, F_HIGH = 10e3, 40e6
PLOT_GRID = np.logspace(3, 8.3, 600)
QVCO_BAND = 16
WHITE_FIT_MAX = 1e9
REFERENCE_FLOOR_DBC = -150.0
SOURCES = ("qvco", "pump", "pfd", "filter", "feed", "divider", "buffer")
LABEL = "estimate (ISF from charge kicks, ngspice .noise at operating points)"


class BudgetError(ValueError):
    """A noise source or loop description the budget cannot use."""


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------
def integrate(f, psd, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a one-sided density over [f_low, f_high].

    The density is interpolated log-log between its samples, which must
    cover the band, and integrated over ln f.
    """
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise BudgetError("frequency and density must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise BudgetError("non-finite frequency or density")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BudgetError("frequencies must be positive and ascending")
    if np.any(psd < 0):
        raise BudgetError("negative density")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise BudgetError(f"density given from {f[0]:.3g} to {f[-1]:.3g} Hz, "
                          f"needed from {f_low:.3g} to {f_high:.3g} Hz")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 4001)
    floor = np.max(psd) * 1e-300 + 1e-320
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(psd + floor)))
    return float(np.trapezoid(values * grid, np.log(grid)))


def jitter(f, s_x, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter (s) of a timing-noise density (s^2/Hz)."""
    return math.sqrt(integrate(f, s_x, f_low, f_high))


def phase_noise_dbc(s_x, f0):
    """L(f) in dBc/Hz of a timing-noise density at carrier f0."""
    s_phi = (2 * math.pi * f0) ** 2 * np.asarray(s_x, dtype=float)
    return 10 * np.log10(np.maximum(s_phi / 2, 1e-300))


# -----------------------------------------------------------------------------
# Source densities
# -----------------------------------------------------------------------------
def spectrum(entry, key):
    """(f, density) arrays of a measured spectrum, checked."""
    try:
        f = np.asarray(entry["f"], dtype=float)
        v = np.asarray(entry[key], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"spectrum without {key}: {error}") from None
    if f.ndim != 1 or f.shape != v.shape or f.size < 4 or np.any(np.diff(f) <= 0):
        raise BudgetError(f"spectrum {key}: garbled frequency or density")
    if not np.all(np.isfinite(v)) or np.any(v < 0) or not np.any(v > 0):
        raise BudgetError(f"spectrum {key}: non-finite, negative or all-zero density")
    return f, v


def at(f, f_data, v_data):
    """Log-log interpolation of a density, held flat beyond its ends."""
    return np.exp(np.interp(np.log(f), np.log(f_data), np.log(np.maximum(v_data, 1e-300))))


def flicker_and_white(f, v):
    """A/f + W fitted below WHITE_FIT_MAX with equal relative weight."""
    pick = f <= WHITE_FIT_MAX
    if np.count_nonzero(pick) < 3:
        raise BudgetError("too few points to separate flicker from white noise")
    basis = np.array([1.0 / f[pick], np.ones(np.count_nonzero(pick))]).T / v[pick, None]
    (a, w), *_ = np.linalg.lstsq(basis, np.ones(np.count_nonzero(pick)), rcond=None)
    return max(float(a), 0.0), max(float(w), 0.0)


def edge_psd(stages, f, rate):
    """Timing-noise density (s^2/Hz) of a chain of edges sampled at rate.

    Each stage: the noise current i_n into its output at the instant of its
    edge, against the current I that moves the edge over t_tr = swing /
    slope. I is the larger of two figures that each fall short in one case:
    the held output's DC current misses what a coupling capacitor carries,
    and C_node * slope can lose a Miller term at a frozen high-gain point.
    Slow noise shifts the crossing by (t_tr / 2) i_n / I; white noise
    leaves a charge of variance S_i t_tr / 2, so an edge variance of
    S_i t_tr / (2 I^2), spread flat to rate / 2.
    """
    if not stages:
        raise BudgetError("an edge chain without stages")
    total = np.zeros_like(f)
    for node, stage in stages.items():
        try:
            slope, swing, capacitance, held = (
                float(stage[k]) for k in ("slope", "swing", "c_node", "i_edge"))
        except (KeyError, TypeError, ValueError) as error:
            raise BudgetError(f"edge stage {node}: {error}") from None
        if not (slope > 0 and swing > 0 and capacitance > 0 and held >= 0):
            raise BudgetError(f"edge stage {node}: slope, swing and capacitance must be positive")
        current = max(capacitance * slope, held)
        f_s, i2 = spectrum(stage, "i2_hz")
        a, w = flicker_and_white(f_s, i2)
        t_tr = swing / slope
        total += (t_tr / 2) ** 2 * (a / f) / current ** 2
        total += 2 * (w * t_tr / (2 * current ** 2)) / rate
    return total


def qvco_phase(qvco, f):
    """Free-running phase-noise densities (rad^2/Hz) of the qvco, by part."""
    try:
        white = float(qvco["white_rad2_s2_hz"])
        coil = float(qvco["coil_rad2_s2_hz"])
        k = qvco["flicker"]["k_hz_per_v"]
        gate = qvco["flicker"]["gate"]
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"qvco source incomplete: {error}") from None
    if white < 0 or coil < 0:
        raise BudgetError("qvco: negative density")
    w = 2 * math.pi * f
    parts = {"thermal": white / w ** 2, "coil": coil / w ** 2}

    def gate_density(label, flicker_only):
        f_g, v = spectrum(gate[label], "v2_hz")
        if flicker_only:
            a, _ = flicker_and_white(f_g, v)
            return a / f
        return at(f, f_g, v)

    # four pair devices of each kind, two tails, one bias chain for both tails
    parts["flicker"] = (4 * k["nmos"] ** 2 * gate_density("nmos", True)
                        + 4 * k["pmos"] ** 2 * gate_density("pmos", True)
                        + 2 * k["tail"] ** 2 * gate_density("tail", False)
                        + k["tails"] ** 2 * gate_density("pbias", False)) / f ** 2
    return parts


# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------
def loop_shapes(f, loop):
    g = looplib.open_loop_gain(f, loop["icp"], loop["kvco"], loop["c_vtune"], loop["r_feed"],
                               loop["filter"], loop["n_div"], loop["f_ref"])
    return g / (1 + g), 1 / (1 + g)


def densities(sources, loop, f):
    """Output timing-noise density (s^2/Hz) of each source at f."""
    need = ("icp", "kvco", "c_vtune", "r_feed", "filter", "n_div", "f_ref", "t_reset")
    missing = [name for name in need if name not in loop]
    if missing:
        raise BudgetError(f"loop description lacks {', '.join(missing)}")
    for name in ("qvco", "pump", "pfd", "filter", "div2", "div16", "buffer"):
        if not sources.get(name):
            raise BudgetError(f"no {name} source")
    f0 = loop["n_div"] * loop["f_ref"]
    t_ref = 1.0 / loop["f_ref"]
    h, e = loop_shapes(f, loop)
    h2, e2 = np.abs(h) ** 2, np.abs(e) ** 2
    to_time = 1.0 / (2 * math.pi * f0) ** 2
    out = {}

    phase = qvco_phase(sources["qvco"], f)
    out["qvco"] = e2 * sum(phase.values()) * to_time

    # the pump conducts only in the reset overlap: white noise scales with
    # the duty, slow noise with its square
    duty = loop["t_reset"] / t_ref
    if not 0 < duty < 1:
        raise BudgetError(f"reset overlap {loop['t_reset']} s is not a fraction of a REF cycle")
    f_p, i2 = spectrum(sources["pump"], "i2_hz")
    a, w = flicker_and_white(f_p, i2)
    effective = duty * w + duty ** 2 * a / f
    out["pump"] = h2 * effective * (t_ref / loop["icp"]) ** 2

    detector = sources["pfd"]
    out["pfd"] = h2 * (edge_psd(detector["up"], f, loop["f_ref"])
                       + edge_psd(detector["dn"], f, loop["f_ref"]))

    f_v, v_filter = spectrum(sources["filter"], "filter_v2_hz")
    _, v_feed = spectrum(sources["filter"], "feed_v2_hz")
    # S_phi = Kvco^2 S_v / f^2 at the varactors
    fm = (loop["kvco"] / f) ** 2 * to_time
    out["filter"] = e2 * fm * at(f, f_v, v_filter)
    out["feed"] = e2 * fm * at(f, f_v, v_feed)

    out["divider"] = h2 * (edge_psd(sources["div2"], f, loop["f_ref"])
                           + edge_psd(sources["div16"], f, loop["f_ref"]))
    out["buffer"] = edge_psd(sources["buffer"], f, f0)
    return out


def budget(sources, loop, f_low=F_LOW, f_high=F_HIGH):
    """rj (ps) and each source's jitter (ps) and share of the variance."""
    f = np.logspace(math.log10(f_low), math.log10(f_high), 801)
    parts = densities(sources, loop, f)
    variance = {name: integrate(f, s, f_low, f_high) for name, s in parts.items()}
    total = sum(variance.values())
    if not total > 0:
        raise BudgetError("no noise at all: the sources are empty")
    return {
        "label": LABEL,
        "rj_ps": math.sqrt(total) * 1e12,
        "sources_ps": {name: math.sqrt(v) * 1e12 for name, v in variance.items()},
        "share": {name: v / total for name, v in variance.items()},
        "f_low": f_low, "f_high": f_high,
    }


def reference_jitter(loop, floor_dbc=REFERENCE_FLOOR_DBC, f_low=F_LOW, f_high=F_HIGH):
    """Jitter (ps) a reference with a flat L(f) of floor_dbc would add.

    Stated apart from rj: the reference is not part of the IP.
    """
    f = np.logspace(math.log10(f_low), math.log10(f_high), 801)
    h, _ = loop_shapes(f, loop)
    s_x = 2 * 10 ** (floor_dbc / 10) / (2 * math.pi * loop["f_ref"]) ** 2
    return math.sqrt(integrate(f, np.abs(h) ** 2 * s_x, f_low, f_high)) * 1e12


def loop_point(values, band=None, code=None, k_target=None):
    """Band, VTUNE, Kvco, code and Icp of the lock at f_ref * n_div.

    Unless given, the band is the one the calibration picks at V_CAL_M and
    the code the one its trim sets with K_TARGET from the control logic.
    """
    paramlib.need(values, ["f_ref", "n_div", "vcal_a", "vcal_m", "vcal_b", "r_feed", "t_reset"])
    target = values["f_ref"] * values["n_div"]
    curves = looplib.search_bands(values)
    if not any(isinstance(c, bandlib.Curve) for c in curves.values()):
        raise BudgetError("no whole band curve in the parameters")
    if band is None:
        band = bandlib.pick_band(curves, values["vcal_m"], target)
    if not isinstance(curves.get(band), bandlib.Curve):
        raise BudgetError(f"band {band} has no curve in the parameters")
    curve = curves[band]
    vtune = curve.vtune_at(target)
    kvco = curve.slope(vtune)
    if code is None:
        if k_target is None:
            k_target = bandlib.read_k_target(looplib.CONTROL)
        code = bandlib.trim(curve, values["vcal_a"], values["vcal_b"], values["f_ref"],
                            k_target)[0]
    up, dn = paramlib.bit_currents(values)
    paramlib.need(values, [f"cv_{band}"])
    # the detector delivers k_pd of the code's current for a phase error,
    # which sets the loop's shapes and refers the pump's noise to its input
    return {
        "band": band, "vtune": vtune, "kvco": kvco, "code": code,
        "icp": looplib.detector_gain(values) * bandlib.pump_current(code, up, dn),
        "c_vtune": values[f"cv_{band}"],
        "r_feed": values["r_feed"], "filter": paramlib.filter_values(values),
        "n_div": values["n_div"], "f_ref": values["f_ref"], "t_reset": values["t_reset"],
    }


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------
def plot(sources, loop, path, subtitle):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = PLOT_GRID
    parts = densities(sources, loop, f)
    jitters = budget(sources, loop)
    f0 = loop["n_div"] * loop["f_ref"]
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    for name, s in parts.items():
        ax.semilogx(f, phase_noise_dbc(s, f0), lw=1.0,
                    label=f"{name} {jitters['sources_ps'][name]:.2f} ps")
    free = sum(qvco_phase(sources["qvco"], f).values()) / (2 * math.pi * f0) ** 2
    ax.semilogx(f, phase_noise_dbc(free, f0), "k:", lw=0.8, label="qvco free-running")
    ax.semilogx(f, phase_noise_dbc(sum(parts.values()), f0), "k", lw=1.6,
                label=f"total {jitters['rj_ps']:.2f} ps")
    ax.axvspan(F_LOW, F_HIGH, color="0.92", zorder=0)
    ax.set_xlabel("offset from 4.0 GHz (Hz); shaded: 10 kHz to 40 MHz")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-170, -60)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6.5, ncol=3, loc="lower left")
    ax.set_title("Posqua phase noise by source, locked (estimate: ISF and .noise)\n"
                 + subtitle, fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


# -----------------------------------------------------------------------------
# Entry for the model bench
# -----------------------------------------------------------------------------
def bench_module():
    """benches/noise.py, loaded by path: it shares this file's module name."""
    spec = importlib.util.spec_from_file_location(
        "noise_sources", os.path.join(ROOT, "benches", "noise.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rj_estimate(env, work, params, band=None, code=None, k_target=None,
                qvco_band=QVCO_BAND):
    """Simulate every source at env's corner and budget them.

    params: the model bench's parameter dict. band, code and k_target, when
    not given, come from the parameters as loop_point picks them. Writes
    noise_sources.json, noise_budget.json and phase_noise.png into work.
    """
    loop = loop_point(params, band, code, k_target)
    paramlib.need(params, ["temp"])
    sources = bench_module().measure(
        env, work, qvco_band=qvco_band, qvco_vtune=params["vcal_m"], code=loop["code"],
        vcal=(params["vcal_a"], params["vcal_m"], params["vcal_b"]),
        c_vtune=loop["c_vtune"], r_feed=loop["r_feed"], temp=params["temp"])
    with open(os.path.join(work, "noise_sources.json"), "w") as handle:
        json.dump(sources, handle)
    result = budget(sources, loop)
    result.update(loop={k: v for k, v in loop.items() if k != "filter"},
                  reference_ps={f"{REFERENCE_FLOOR_DBC:g} dBc/Hz flat": reference_jitter(loop)},
                  corner=env["SIGNOFF_CORNER"])
    with open(os.path.join(work, "noise_budget.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    plot(sources, loop, os.path.join(work, "phase_noise.png"),
         f"model bench, {env['SIGNOFF_CORNER']}, transistors (qvco extracted, other blocks schematic); qvco band "
         f"{qvco_band} at V_CAL_M, loop band {loop['band']} code {loop['code']}")
    print(f"# random jitter, {LABEL}")
    for name, value in result["sources_ps"].items():
        print(f"rj_{name}_ps = {value:.4f}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="random-jitter budget (estimate)")
    parser.add_argument("sources", help="noise_sources.json from rj_estimate")
    parser.add_argument("params", nargs="?", help="params.txt of the same corner")
    parser.add_argument("--loop-json", help="the lock point as JSON, in place of params")
    parser.add_argument("--band", type=int)
    parser.add_argument("--code", type=int)
    parser.add_argument("--k-target", type=int)
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        with open(args.sources) as handle:
            sources = json.load(handle)
        if args.loop_json:
            with open(args.loop_json) as handle:
                loop = json.load(handle)
        elif args.params:
            values = paramlib.read(args.params)
            loop = loop_point(values, args.band, args.code, args.k_target)
        else:
            raise BudgetError("give params.txt or --loop-json")
        result = budget(sources, loop)
        if args.plot:
            plot(sources, loop, args.plot, args.title or
                 f"{sources.get('corner', '?')}, transistors (qvco extracted, other blocks schematic); loop band "
                 f"{loop['band']} code {loop['code']}")
    except (OSError, ValueError, KeyError, paramlib.ParamsError, bandlib.BandError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    print(f"# {LABEL}")
    for name in result["sources_ps"]:
        print(f"rj_{name}_ps = {result['sources_ps'][name]:.4f}  "
              f"({100 * result['share'][name]:.1f}% of the variance)")
    print(f"rj_ps = {result['rj_ps']:.4f}")
    print(f"# apart: a reference flat at {REFERENCE_FLOOR_DBC:g} dBc/Hz would add "
          f"{reference_jitter(loop):.4f} ps rms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
