#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# closed_loop.py : closed Posqua loop on transistors, lock from preset codes
# -----------------------------------------------------------------------------
"""Closed-loop bench of the whole synthesizer at one corner.

Run by signoff as a command bench (every block in `cell`), or by make with
the same environment: SIGNOFF_HEADER and SIGNOFF_NETLIST are included,
SIGNOFF_DIR is the work folder, SIGNOFF_CORNER and SIGNOFF_VDD name the corner.

1. Band and lock voltage: on the loaded qvco with VTUNE forced, a search
   over the bank at vcal_m picks the band nearest 4.000 GHz (either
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
T_SETTLE = 40e-9            # oscillator start and bias settling before RSTB rises
FIRST_EDGE_MAX = 12e-9      # RSTB release to the first FB edge, with margin
F_TOLERANCE = 2.0e6         # lock-voltage correction stops within this
PRERUN_TRIES = 3
REF_EDGE = 50e-12
REF_SOURCE_FIRST = 2e-9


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

    mode "open":   VTUNE preset and floating on the filter, pump idle.
    mode "closed": as open, then EN rises at t_en.
    mode "op":     the operating point alone, printing the probes.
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
    delay = ref_delay if ref_delay is not None else REF_SOURCE_FIRST
    lines.append(f"Vref ref_s 0 PULSE(0 {vdd} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
                 f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})")
    lines.append("Rref ref_s ref 50")

    lines.append("* the synthesizer, mixer switch gates on its outputs")
    lines.append("Xtop vdd vss ref pd_n pd en rstb cal cs1 cs0 b4 b3 b2 b1 b0 c4 c3 c2 c1 c0")
    lines.append("+ lo_i lo_ib lo_q lo_qb fb lockwin s3 s2 s1 s0 vtune posqua_top")
    for out in ("lo_i", "lo_ib", "lo_q", "lo_qb"):
        lines.append(f"Cmix_{out} {out} vss 30f")

    lines.append(f".ic v(vtune)={vtune:.5f}")
    lines.append(".ic v(xtop.ip)={0:.4f} v(xtop.in)={1:.4f}".format(*KICK_I))
    lines.append(".ic v(xtop.qp)={0:.4f} v(xtop.qn)={1:.4f}".format(*KICK_Q))

    vectors = probes or ["v(ref)", "v(fb)", "v(xtop.ip)-v(xtop.in)", "v(vtune)"]
    if mode == "op":
        analysis = ["op", "print " + " ".join(vectors)]
    else:
        analysis = [f"tran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}",
                    f"wrdata {waves_file} " + " ".join(vectors)]
    lines += ["", ".control", "set num_threads=1", "option method=trap klu"]
    lines += analysis + ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


STAIR = 12e-9          # per VTUNE level after the first
SEARCH_FIRST = 40e-9   # oscillator start and bias settling
COUNT_SPAN = 6e-9      # cycles counted at the end of each level
KICK_I = (1.05, 0.75)  # start the I tank with a differential kick
KICK_Q = (0.90, 0.90)


def run(env, name, text):
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if proc.returncode != 0 or re.search(r"(?im)^\s*error|fatal|aborted|timestep too small", log):
        raise BenchError(f"ngspice failed in {folder} (see run.log)")
    return folder, analysis_time(log, folder)


def analysis_time(log, folder):
    """ngspice's own analysis time; the run-time projection rests on it."""
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise BenchError(f"no analysis time in {folder}/run.log")
    return float(match.group(1))


# -----------------------------------------------------------------------------
# Band and lock voltage
# -----------------------------------------------------------------------------
def tank_deck(env, band, levels, t_first):
    """The qvco with its bias and every load it has in the top level, VTUNE forced.

    Levels are held STAIR long after a first level of t_first, in which the
    oscillator starts and its bias settles.
    """
    vdd = float(env["SIGNOFF_VDD"])
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    lines = [
        f"* Posqua band search, {env['SIGNOFF_CORNER']}, band {band}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/coil.sp",
        f"Vdd  vdd 0 {vdd}",
        "Vss  vss 0 0",
        "Vpd  pd 0 0",
        "Vpdn pd_n 0 {0}".format(vdd),
        "Xbias vdd vss pd_n ivco icml icp ibuf vcal_a vcal_m vcal_b bias",
        "Xcpin icp icp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]
    lines += [f"R{name} {name} {'vdd' if level else 'vss'} 1k" for name, level in bits.items()]
    points = [(0.0, levels[0])]
    t = t_first
    points.append((t, levels[0]))
    for v in levels[1:]:
        points.append((t + 0.2e-9, v))
        t += STAIR
        points.append((t, v))
    lines += [
        "Vtune vtune_s 0 PWL(" + " ".join(f"{a:.4e} {b:.4f}" for a, b in points) + ")",
        "Rtune vtune_s vtune 10",
        "Xqvco  vdd vss ip in qp qn vtune b4 b3 b2 b1 b0 ivco pd qvco",
        "Xcoili ip in vss coil",
        "Xcoilq qp qn vss coil",
        "Xbi  vdd vss ip lo_i  pd buf",
        "Xbib vdd vss in lo_ib pd buf",
        "Xbq  vdd vss qp lo_q  pd buf",
        "Xbqb vdd vss qn lo_qb pd buf",
        "Cli lo_i vss 30f",
        "Clib lo_ib vss 30f",
        "Clq lo_q vss 30f",
        "Clqb lo_qb vss 30f",
        "Xd2  vdd vss ip in d2ip d2in d2qp d2qn icml pd div2",
        "Xd2t vdd vss qp qn t2ip t2in t2qp t2qn icml pd div2",
        "Xc2c vdd vss d2ip ck2g pd buf",
        "Cck ck2g vss 15f",
        "Cwip ip vss 8f",
        "Cwin in vss 8f",
        "Cwqp qp vss 8f",
        "Cwqn qn vss 8f",
        ".ic v(ip)={0:.4f} v(in)={1:.4f}".format(*KICK_I),
        ".ic v(qp)={0:.4f} v(qn)={1:.4f}".format(*KICK_Q),
        ".control",
        "set num_threads=1",
        "option method=trap klu",
        f"tran 1p {t:.6e} 0 {MAX_STEP:.3e}",
        "wrdata waves.txt v(ip)-v(in)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", t


def measure_band(env, band, levels, tag, t_first=SEARCH_FIRST):
    text, _ = tank_deck(env, band, levels, t_first)
    folder, _ = run(env, f"band_{tag}", text)
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"), ["tank"])
    edges = waves.crossings(t, v["tank"], 0.0)
    result = []
    ends = [t_first] + [t_first + STAIR * (k + 1) for k in range(len(levels) - 1)]
    for end in ends:
        e = edges[(edges >= end - COUNT_SPAN) & (edges <= end)]
        if e.size < 20:
            raise waves.MeasureError(f"{folder}: {e.size} cycles before {end * 1e9:.1f} ns, "
                                     "oscillator not running")
        result.append((e.size - 1) / (e[-1] - e[0]))
    return result


def vcal_m(env):
    """The bias block's V_CAL_M, where the calibration searches the bands."""
    text = deck(env, band=16, pump=16, vtune=0.85, mode="op", t_stop=0,
                probes=["v(xtop.vcal_m)"])
    folder, _ = run(env, "vcal", text)
    with open(os.path.join(folder, "run.log")) as handle:
        match = re.search(r"v\(xtop\.vcal_m\)\s*=\s*([-+0-9.eE]+)", handle.read())
    if not match:
        raise BenchError("vcal_m not printed by the operating point")
    return float(match.group(1))


def parallel(jobs):
    """Run measure_band jobs two at a time, one run folder each."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: measure_band(*job), jobs))


def search_band(env, v_mid):
    """The band nearest 4.000 GHz at v_mid, either side.

    The bank adds capacitance linearly with the code, so 1/f^2 is close to
    linear in the code: both ends of the bank give a first guess, which is
    then measured with its neighbour on the far side of the target.
    """
    f_ends = parallel([(env, 0, [v_mid], "code00"), (env, 31, [v_mid], "code31")])
    f0, f31 = f_ends[0][0], f_ends[1][0]
    trace = {0: f0, 31: f31}
    if not f31 <= F_TARGET <= f0:
        raise BenchError(f"4.000 GHz outside the bank at {v_mid:.3f} V: "
                         f"{f31 / 1e9:.4f} to {f0 / 1e9:.4f} GHz")
    guess = (F_TARGET ** -2 - f0 ** -2) / (f31 ** -2 - f0 ** -2) * 31
    for _ in range(4):
        low = int(min(max(math.floor(guess), 0), 30))
        todo = [c for c in (low, low + 1) if c not in trace]
        for code, f in zip(todo, parallel([(env, c, [v_mid], f"code{c:02d}") for c in todo])):
            trace[code] = f[0]
        if trace[low] < F_TARGET and low > 0:
            guess = low - 1
        elif trace[low + 1] > F_TARGET and low < 30:
            guess = low + 1
        else:
            break
    else:
        raise BenchError(f"band search did not bracket 4.000 GHz: {trace}")
    band = min((low, low + 1), key=lambda c: abs(trace[c] - F_TARGET))
    return band, trace[band], sorted(trace.items())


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

    # pre-runs: pump idle, divider released once the oscillator has settled;
    # the first corrects the lock voltage from the whole top level's frequency
    t_rstb = T_SETTLE
    pre = None
    for attempt in range(PRERUN_TRIES):
        pre = prerun(env, band, pump, v_lock, t_rstb, vdd, f"prerun{attempt + 1}")
        error_hz = F_TARGET - pre["f_osc"]
        report.setdefault("prerun", []).append({"v_lock": v_lock, "f_osc": pre["f_osc"]})
        if abs(error_hz) <= F_TOLERANCE:
            break
        v_lock += error_hz / kvco
    else:
        raise BenchError(f"lock voltage not found: {pre['f_osc'] / 1e9:.5f} GHz at {v_lock:.4f} V")
    report["v_lock"] = v_lock
    print(f"v_lock_top = {v_lock:.4f}")
    fb, ref_path, cycle_cpu = pre["fb"], pre["ref_path"], pre["cycle_cpu"]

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
    ref_source = first - REF_LEAD - ref_path - REF_EDGE / 2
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

    # the model from the same start: its lead is the first measured error
    model_err = simulate(pump * I_UNIT, kvco, C_VTUNE_ESTIMATE, float(error[0]), error.size)
    compared = min(len(model_err), error.size)
    deviation = np.max(np.abs(np.array(model_err[:compared]) - error[:compared]))
    agree = 100.0 * deviation / abs(error[0])

    report.update(error_ps=[e * 1e12 for e in error], counts=counts, agree_pct=agree,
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
    print(f"agree_pct = {agree:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"standby_mw = {standby:.4f}")
    return 0


def prerun(env, band, pump, v_lock, t_rstb, vdd, name):
    """Pump idle: FB edges, the oscillator frequency and the REF path delay."""
    t_stop = t_rstb + FIRST_EDGE_MAX
    text = deck(env, band=band, pump=pump, vtune=v_lock, mode="open", t_stop=t_stop,
                t_rstb=t_rstb)
    folder, cpu = run(env, name, text)
    t, v, fb = fb_edges(folder, vdd)
    fb = fb[fb > t_rstb]
    if fb.size < 1:
        raise BenchError(f"{name}: no FB edge within {FIRST_EDGE_MAX * 1e9:.0f} ns of the reset release")
    vco = waves.crossings(t, v["tank"], 0.0)
    span = vco[vco > t_stop - COUNT_SPAN]
    if span.size < 20:
        raise BenchError(f"{name}: oscillator not running at the end of the pre-run")
    ref = waves.crossings(t, v["ref"], vdd / 2)
    if ref.size < 1:
        raise BenchError(f"{name}: no REF edge")
    return {
        "fb": fb,
        "f_osc": (span.size - 1) / (span[-1] - span[0]),
        "ref_path": float(ref[0] - (REF_SOURCE_FIRST + REF_EDGE / 2)),
        "cycle_cpu": cpu / (t_stop / T_REF),
        "t_stop": t_stop,
    }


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
    ax2.plot(ref_pair * 1e9, error * 1e12, "o-", ms=3, lw=0.8,
             label="transistors")
    model_t = ref_pair[0] + np.arange(len(model_err)) * T_REF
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
