#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py : closed Posqua loop on transistors, lock from preset codes
# -----------------------------------------------------------------------------
"""Closed-loop bench of the whole synthesizer at one corner.

Run by signoff as a command bench (every block in `cell`), or by make with
the same environment: SIGNOFF_HEADER and SIGNOFF_NETLIST are included,
SIGNOFF_DIR is the work folder, SIGNOFF_CORNER and SIGNOFF_VDD name the corner.

1. Band and lock voltage: with the pump idle and VTUNE forced, a binary
   search over the bank at vcal_m picks the band nearest 4.000 GHz (either
   side), and a VTUNE staircase on it gives the lock voltage and Kvco there.
2. The pump code follows from Kvco as the calibration would set it.
3. A pre-run with the pump idle times one REF cycle, projects the run time
   and finds the FB edges; the closed-loop run repeats it exactly up to the
   pump enable, with every REF edge placed 50 ps ahead of its FB edge.
4. Figures: locked, settle time, power, duty cycle, standby power.
"""

import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import waves  # noqa: E402
from loop import I_UNIT, k_target_for, pump_code  # noqa: E402
from step import settle_time, simulate  # noqa: E402

F_TARGET = 4.000e9
F_REF = 125e6
T_REF = 1.0 / F_REF
N_DIV = 32
REF_LEAD = 50e-12
LOCK_WINDOW = 10            # REF cycles judged at the end of the run
LOCK_TOLERANCE = 5e-12
MAX_STEP = 4e-12            # 62 points a 4 GHz cycle
RUN_LIMIT_MINUTES = 30.0    # the whole transistor loop, per corner
C_VTUNE_ESTIMATE = 1.5e-12  # for the model's settle estimate only
MAX_CLOSED_NS = 600.0

LEVELS = ("pd_n", "pd", "en", "rstb", "cal", "cs1", "cs0")


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[n]):
            raise BenchError(f"{n} names no file: {env[n]}")
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    return env


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck(env, *, band, pump, vtune, mode, t_stop, ref_delay=None, t_en=None,
         t_rstb=None, waves_file="waves.txt", probes=None):
    """One transient of the whole top level.

    mode "forced": VTUNE driven by the bench, pump idle (band search).
    mode "open":   VTUNE preset and floating on the filter, pump idle.
    mode "closed": as open, then EN rises at t_en.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"* Posqua loop bench, {env['SIGNOFF_CORNER']}, {mode}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/coil.sp",
        f".include {ROOT}/spice/posqua_top.sp",
        "",
        "* supply and static controls",
        f"Vdd  vdd 0 {vdd}",
        "Vss  vss 0 0",
    ]
    bits = [(band >> k) & 1 for k in range(4, -1, -1)]
    codes = [(pump >> k) & 1 for k in range(4, -1, -1)]
    static = {"pd_n": 1, "pd": 0, "cal": 0, "cs1": 0, "cs0": 0}
    for k, b in enumerate(bits):
        static[f"b{4 - k}"] = b
    for k, c in enumerate(codes):
        static[f"c{4 - k}"] = c
    for name, level in static.items():
        lines.append(f"R{name} {name} {'vdd' if level else 'vss'} 1k")

    lines.append("* enable and divider reset, real edges through 100 ohm")
    if mode == "closed":
        lines.append(f"Ven  en_s 0 PULSE(0 {vdd} {t_en:.6e} 100p 100p 1 2)")
    else:
        lines.append("Ven  en_s 0 0")
    lines.append("Ren  en_s en 100")
    if t_rstb is None:
        lines.append("Vrst rst_s 0 0")
    else:
        lines.append(f"Vrst rst_s 0 PULSE(0 {vdd} {t_rstb:.6e} 100p 100p 1 2)")
    lines.append("Rrst rst_s rstb 100")

    lines.append("* reference, 50 ps edges through 50 ohm")
    delay = ref_delay if ref_delay is not None else 2e-9
    lines.append(f"Vref ref_s 0 PULSE(0 {vdd} {delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} "
                 f"{T_REF:.6e})")
    lines.append("Rref ref_s ref 50")

    lines.append("* the synthesizer, mixer switch gates on its outputs")
    lines.append("Xtop vdd vss ref pd_n pd en rstb cal cs1 cs0 b4 b3 b2 b1 b0 c4 c3 c2 c1 c0")
    lines.append("+ lo_i lo_ib lo_q lo_qb fb lockwin s3 s2 s1 s0 vtune posqua_top")
    for out in ("lo_i", "lo_ib", "lo_q", "lo_qb"):
        lines.append(f"Cmix_{out} {out} vss 30f")

    if mode == "forced":
        lines.append(f"Vtune vtune_s 0 PWL({vtune_pwl(vtune)})")
        lines.append("Rtune vtune_s vtune 10")
    else:
        lines.append(f".ic v(vtune)={vtune:.5f}")
    lines.append(".ic v(xtop.ip)={0:.4f} v(xtop.in)={1:.4f}".format(*KICK_I))
    lines.append(".ic v(xtop.qp)={0:.4f} v(xtop.qn)={1:.4f}".format(*KICK_Q))

    vectors = probes or ["v(ref)", "v(fb)", "v(xtop.ip)-v(xtop.in)", "v(vtune)"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {waves_file} " + " ".join(vectors),
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vtune_pwl(levels):
    """Staircase: each level held for STAIR_NS, 0.2 ns ramps."""
    if isinstance(levels, (int, float)):
        levels = [levels]
    points = []
    t = 0.0
    for k, v in enumerate(levels):
        if k:
            points.append((t + 0.2e-9, v))
        else:
            points.append((0.0, v))
        t += STAIR
        points.append((t, v))
    return " ".join(f"{a:.4e} {b:.4f}" for a, b in points)


STAIR = 12e-9          # per VTUNE level: start or settle, then count
COUNT_SKIP = 5e-9      # settling at the start of each level
KICK_I = (1.05, 0.75)  # start the I tank with a differential kick
KICK_Q = (0.90, 0.90)


def run(env, name, text):
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    start = time.process_time()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if proc.returncode != 0 or re.search(r"(?im)^\s*error|fatal|aborted|timestep too small", log):
        raise BenchError(f"ngspice failed in {folder} (see run.log)")
    cpu = children_cpu(log)
    return folder, cpu if cpu is not None else time.process_time() - start


def children_cpu(log):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if match:
        return float(match.group(1))
    match = re.search(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    return float(match.group(1)) if match else None


# -----------------------------------------------------------------------------
# Band and lock voltage
# -----------------------------------------------------------------------------
def level_frequencies(folder, levels):
    time_axis, v = waves.read_wrdata(os.path.join(folder, "waves.txt"),
                                     ["ref", "fb", "tank", "vtune"])
    edges = waves.crossings(time_axis, v["tank"], 0.0)
    result = []
    for k in range(len(levels)):
        lo = k * STAIR + COUNT_SKIP
        hi = (k + 1) * STAIR
        e = edges[(edges >= lo) & (edges <= hi)]
        if e.size < 20:
            raise waves.MeasureError(f"{folder}: level {k} has {e.size} cycles, oscillator not running")
        result.append((e.size - 1) / (e[-1] - e[0]))
    return result


def measure_band(env, band, levels, tag):
    text = deck(env, band=band, pump=16, vtune=list(levels), mode="forced",
                t_stop=len(levels) * STAIR)
    folder, _ = run(env, f"band_{tag}", text)
    return level_frequencies(folder, levels)


def vcal_m(env):
    text = deck(env, band=16, pump=16, vtune=0.85, mode="forced", t_stop=2e-9,
                probes=["v(xtop.vcal_m)"])
    folder, _ = run(env, "vcal", text)
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"), ["vcal_m"])
    return float(v["vcal_m"][-1])


def search_band(env, v_mid):
    """Binary search as the calibration does it, then the nearer neighbour."""
    band = 0
    trace = []
    for bit in range(4, -1, -1):
        trial = band | (1 << bit)
        f = measure_band(env, trial, [v_mid], f"search{trial:02d}")[0]
        trace.append((trial, f))
        if f >= F_TARGET:       # more capacitance still above the target: keep
            band = trial
    f_here = dict(trace).get(band)
    if f_here is None:
        f_here = measure_band(env, band, [v_mid], f"search{band:02d}")[0]
    candidates = [(band, f_here)]
    if band < 31:
        f_next = measure_band(env, band + 1, [v_mid], f"search{band + 1:02d}")[0]
        candidates.append((band + 1, f_next))
    band, f_band = min(candidates, key=lambda c: abs(c[1] - F_TARGET))
    return band, f_band, trace


def lock_voltage(env, band, v_mid):
    levels = [v_mid - 0.2, v_mid - 0.1, v_mid, v_mid + 0.1, v_mid + 0.2]
    freqs = measure_band(env, band, levels, "stair")
    f = np.array(freqs)
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"band {band}: frequency not rising with VTUNE: {freqs}")
    if not f[0] <= F_TARGET <= f[-1]:
        raise BenchError(f"band {band}: 4.000 GHz outside {f[0] / 1e9:.4f} to {f[-1] / 1e9:.4f} GHz")
    v_lock = float(np.interp(F_TARGET, f, levels))
    k = int(np.clip(np.searchsorted(f, F_TARGET), 1, len(levels) - 1))
    kvco = (f[k] - f[k - 1]) / (levels[k] - levels[k - 1])
    return v_lock, float(kvco), list(zip(levels, freqs))


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------
def fb_edges(folder, vdd):
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"),
                             ["ref", "fb", "tank", "vtune"])
    return t, v, waves.crossings(t, v["fb"], vdd / 2)


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    report = {"corner": env["SIGNOFF_CORNER"]}

    v_mid = vcal_m(env)
    band, f_band, trace = search_band(env, v_mid)
    v_lock, kvco, stair = lock_voltage(env, band, v_mid)
    pump = pump_code(kvco, k_target_for())
    report.update(vcal_m=v_mid, band=band, search=trace, stair=stair, v_lock=v_lock,
                  kvco_mhz_per_v=kvco / 1e6, pump_code=pump)
    print(f"band = {band}")
    print(f"v_lock = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"pump_code = {pump}")

    # pre-run: pump idle, divider released, one REF cycle timed
    t_rstb = 10e-9
    t_pre = t_rstb + 3 * T_REF
    text = deck(env, band=band, pump=pump, vtune=v_lock, mode="open", t_stop=t_pre,
                t_rstb=t_rstb)
    folder, cpu = run(env, "prerun", text)
    t, v, fb = fb_edges(folder, vdd)
    fb = fb[fb > t_rstb]
    if fb.size < 2:
        raise BenchError("pre-run: fewer than two FB edges after the reset release")
    ref = waves.crossings(t, v["ref"], vdd / 2)
    source_first = 2e-9
    ref_path = float(ref[0] - (source_first + 25e-12))   # 50 % of a 50 ps edge
    cycle_cpu = cpu / (t_pre / T_REF)

    # closed loop: model estimate of the settle, then the run length
    model_err = simulate(pump * I_UNIT, kvco, C_VTUNE_ESTIMATE, REF_LEAD, 75)
    model_settle = settle_time(model_err, LOCK_TOLERANCE, LOCK_WINDOW)
    first = float(fb[0])
    closed_cycles = 60 if model_settle is None else int(model_settle / T_REF) + LOCK_WINDOW + 15
    closed_cycles = min(closed_cycles, int(MAX_CLOSED_NS * 1e-9 / T_REF))
    t_stop = first + (closed_cycles + 0.5) * T_REF
    projected = cycle_cpu * t_stop / T_REF / 60.0
    report.update(cpu_per_ref_cycle_s=cycle_cpu, projected_minutes=projected)
    print(f"ref_cycle_cpu_s = {cycle_cpu:.2f}")
    print(f"projected_min = {projected:.2f}")
    if projected > RUN_LIMIT_MINUTES:
        print("form: the two-run form is needed (projection past 30 minutes) and is not built")
        raise BenchError("projected transistor loop run exceeds 30 minutes a corner")
    print("form: whole transistor loop in one run")
    print("loop_form = 1")

    # REF edges 50 ps ahead of the FB edges; EN rises on the REF falling edge before
    ref_source = first - REF_LEAD - ref_path
    while ref_source - T_REF > t_rstb:
        ref_source -= T_REF
    t_en = first - REF_LEAD - T_REF / 2
    probes = ["v(ref)", "v(fb)", "v(xtop.ip)-v(xtop.in)", "v(vtune)",
              "v(lo_i)", "v(lo_ib)", "v(lo_q)", "v(lo_qb)", "i(vdd)"]
    text = deck(env, band=band, pump=pump, vtune=v_lock, mode="closed", t_stop=t_stop,
                t_rstb=t_rstb, t_en=t_en, ref_delay=ref_source, probes=probes)
    folder, cpu_closed = run(env, "closed", text)
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"),
                             ["ref", "fb", "tank", "vtune", "lo_i", "lo_ib", "lo_q",
                              "lo_qb", "idd"])
    ref = waves.crossings(t, v["ref"], vdd / 2)
    fb = waves.crossings(t, v["fb"], vdd / 2)
    vco = waves.crossings(t, v["tank"], 0.0)
    fb = fb[fb > t_en]
    ref_pair, fb_pair = waves.pair_edges(ref, fb, T_REF)
    error = fb_pair - ref_pair
    counts = [waves.cycles_between(vco, a, b) for a, b in zip(fb_pair[:-1], fb_pair[1:])]

    if error.size < LOCK_WINDOW + 1:
        raise BenchError(f"closed loop: only {error.size} compared edges")
    last = error[-LOCK_WINDOW:]
    last_counts = counts[-LOCK_WINDOW:]
    locked = int(bool(np.all(np.abs(last) <= LOCK_TOLERANCE))
                 and all(c == N_DIV for c in last_counts))
    settle = settle_time(list(error), LOCK_TOLERANCE, LOCK_WINDOW)

    window = (fb_pair[-LOCK_WINDOW - 1], fb_pair[-1])
    mask = (t >= window[0]) & (t <= window[1])
    idd = -np.trapezoid(v["idd"][mask], t[mask]) / (window[1] - window[0])
    power = idd * vdd * 1e3
    duties = [waves.duty_cycle(t, v[o], vdd / 2, *window) for o in ("lo_i", "lo_ib", "lo_q", "lo_qb")]
    duty = waves.worst_from_half(duties)

    standby = standby_power(env, band, pump, vdd)

    report.update(error_ps=[e * 1e12 for e in error], counts=counts,
                  model_error_ps=[e * 1e12 for e in model_err], locked=locked,
                  settle_ns=None if settle is None else settle * 1e9, power_mw=power,
                  duty_pct=duties, standby_mw=standby, closed_cpu_s=cpu_closed,
                  t_en_ns=t_en * 1e9)
    with open(os.path.join(env["SIGNOFF_DIR"], "loop.json"), "w") as handle:
        json.dump(report, handle, indent=1)
    plot(env, t, v, ref_pair, error, model_err, t_en)

    print(f"final_error_ps = {last[-1] * 1e12:.2f}")
    print(f"worst_error_last10_ps = {np.max(np.abs(last)) * 1e12:.2f}")
    print(f"settle_ns = {settle * 1e9:.1f}" if settle is not None else "settle: not settled")
    print(f"locked = {locked}")
    print(f"power_mw = {power:.3f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"standby_mw = {standby:.4f}")
    return 0


def standby_power(env, band, pump, vdd):
    """Supply power with PD high, EN low and the divider in reset."""
    text = deck(env, band=band, pump=pump, vtune=0.85, mode="open", t_stop=3e-9,
                probes=["i(vdd)"])
    text = text.replace("Rpd pd vss 1k", "Rpd pd vdd 1k")
    if "Rpd pd vdd 1k" not in text:
        raise BenchError("standby deck: PD control line not found")
    folder, _ = run(env, "standby", text)
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"), ["idd"])
    mask = t >= 2e-9
    return float(-np.mean(v["idd"][mask]) * vdd * 1e3)


def plot(env, t, v, ref_pair, error, model_err, t_en):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error_import:
        raise BenchError(f"matplotlib missing: {error_import}") from None
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    ax1.plot(t * 1e9, v["vtune"], lw=0.8)
    ax1.set_ylabel("VTUNE (V)")
    ax1.grid(alpha=0.3)
    ax2.plot((ref_pair - t_en) * 1e9 + t_en * 1e9, error * 1e12, "o-", ms=3, lw=0.8,
             label="transistors")
    model_t = t_en + T_REF / 2 + np.arange(len(model_err)) * T_REF
    ax2.plot(model_t * 1e9, np.array(model_err) * 1e12, "--", lw=0.8, label="model (step.py)")
    ax2.axhspan(-5, 5, color="green", alpha=0.1)
    ax2.set_ylabel("FB - REF (ps)")
    ax2.set_xlabel("time (ns)")
    ax2.legend()
    ax2.grid(alpha=0.3)
    fig.suptitle(f"Posqua lock transient, {env['SIGNOFF_CORNER']}, transistors (schematic)")
    fig.tight_layout()
    fig.savefig(os.path.join(env["SIGNOFF_DIR"], "lock_transient.png"), dpi=90)
    plt.close(fig)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.MeasureError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
