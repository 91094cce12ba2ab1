#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# closed_loop.py : model and loop benches of the Posqua synthesizer
# -----------------------------------------------------------------------------
"""Two command benches at one corner, chosen by --bench.

model: every block measured through SIGNOFF_HEADER and SIGNOFF_NETLIST and
written to SIGNOFF_DIR/params.txt; then model/loop.py over the bands judged,
the RNM's cold start and relock, and at tt the jitter estimate. The loop
trimmed at one temperature extreme and run at the other is a bench of its
own (benches/cross_temperature.py).

loop: what the comparison presets (the locked band's curve and C_VTUNE, the
pump and pfd, the filter), then the two-run form of the specification, since
the whole loop on transistors until settled takes some 40 CPU minutes a
corner (2360 s projected at tt on this machine, against 30 minutes): ten
REF cycles of the whole top level on transistors, started in lock with a REF
edge 50 ps early, which must show 32 oscillator cycles a REF cycle and a
correction of the right sign; and the settling run, 150 REF cycles with the
bias block, pfd, pump and filter on transistors and the oscillator and
dividers behavioural on the band's curve measured at the corner, which must
settle within 5 ps. The RNM loop runs from each run's start (the same first
error and the same oscillator frequency on the band's curve); agree_pct is
the worse of its agreement with the transistor run and with the settling
run (both printed). The locked band is the one nearest
4.000 GHz at V_CAL_M, found from three codes and a fit of the bank, then
counted with its neighbours.

The model bench counts every band at V_CAL_M, where the band search counts,
in one transient; the bands judged (those the search picks for the targets
from 3.90 to 4.10 GHz) are counted in a second one, started 150 ns before
its first count, at V_CAL_A and V_CAL_B, where the trim counts, and at the
midpoints, for their slope at lock. The other bands go to the parameter
file at V_CAL_M alone (fm_B), where the RNM's band search reads them. C_VTUNE is measured in the bands
judged only: the RNM reads it in the band it locks in and fails if that
band has none. Each part's CPU is printed as cpu_PART_min.

A block parameter that is measured but simply bad (the pump not matched
within its wake window, the tank not started within its window) does not
stop the model bench: every figure that does not depend on it is still printed, each
one that does is left out with the reason on stderr, and the bench exits 0
if every simulation itself ran. An RNM cold start that finds no lock is
printed the same way: coldstart_us is the search's end (a lower bound, said
on stderr) and relock, which starts from that lock, is left out. A
simulation that fails
(an ngspice error, a missing output) exits non-zero as before.
"""

import argparse
import importlib
import json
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
from spice import SpiceError, run  # noqa: E402
import bands as bandlib  # noqa: E402
import loop as looplib  # noqa: E402
import params as paramlib  # noqa: E402
from tuning import LOADED_QVCO, START as TUNING_START  # noqa: E402
from rnm import RELOCK_WAKES  # noqa: E402

F_TARGET = 4.000e9
F_REF = 125e6
T_REF = 1.0 / F_REF
N_DIV = 32
REF_LEAD = 50e-12
LOCK_WINDOW = 10            # REF cycles judged at the end of the run
LOCK_TOLERANCE = 5e-12
MAX_STEP = 4e-12            # 62 points a 4 GHz cycle
CLOSED_CYCLES = 150         # settling run: 1.2 us after the first compared edge
TRANSISTOR_CYCLES = 10      # the transistor run, started in lock
ALIGN_CYCLES = 3            # FB edges from the release to the first compared one
BEHAVIOURAL_FIRST = 24e-9   # settling run: the first compared FB edge
BEHAVIOURAL_STEP = 10e-12   # settling run: no oscillator to resolve, only the pfd and pump
CURVE_POINTS = 121          # the band's spline, sampled for the behavioural oscillator
T_SETTLE = 100e-9           # oscillator start and bias settling before RSTB rises
SEARCH_FIT_CODES = (0, 16, 31)   # the bank fit that predicts the locked band
FIRST_EDGE_MAX = 12e-9      # RSTB release to the first FB edge, with margin
REF_EDGE = 50e-12
REF_SOURCE_FIRST = 2e-9
KICK_I = (1.05, 0.75)       # start the I tank with a differential kick
KICK_Q = (0.90, 0.90)
COUNT_SPAN = 6e-9

# tuning table
GRID_MARGIN = 0.1           # beyond vcal_a and vcal_b
# The judged bands' transient counts its first point 150 ns after the DC
# point: the oscillator's frequency creeps up after a start with about 30 ns,
# 0.86 MHz low at 90 ns and 0.10 MHz at 150 ns (doc/failures.md, tuning counts)
JUDGED_START = 150e-9

# C_VTUNE deck: per band a settle, a VTUNE step up and one back down
CV_START = 24e-9
CV_SETTLE = 8e-9
CV_SETTLE_LONG = 16e-9
CV_HOLD = 7e-9
CV_STEP = 0.02
CV_RAMP = 0.2e-9
CV_SOURCE_OHM = 50.0
BASELINE_SPAN = 1.5e-9
PD_RELEASE = 1e-9
START_LIMIT = 60e-9         # start-up run length: seven times the slowest start measured (8.1 ns, ss_hot)
RUN_KICK = "Ikick in ip PULSE(0 2m 0.2n 20p 20p 60p 1)"
START_NOISE = "Ikick in ip PULSE(0 0.1m 1.1n 20p 20p 60p 1n)"
MIN_SWING = 0.3             # a tank below this has not started


class BenchError(RuntimeError):
    pass


class BadValue(BenchError):
    """A block parameter measured by a simulation that ran, and found bad."""


class CpuLedger:
    """CPU minutes of each part: this process and every finished child."""

    def __init__(self):
        self.minutes = {}
        self.last = self.now()

    @staticmethod
    def now():
        t = os.times()
        return t.user + t.system + t.children_user + t.children_system

    def mark(self, name):
        now = self.now()
        self.minutes[name] = self.minutes.get(name, 0.0) + (now - self.last) / 60.0
        self.last = now

    def report(self):
        for name, minutes in self.minutes.items():
            print(f"cpu_{name}_min = {minutes:.2f}")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[n]):
            raise BenchError(f"{n} names no file: {env[n]}")
        env[n] = os.path.abspath(env[n])
    env["SIGNOFF_DIR"] = os.path.abspath(env["SIGNOFF_DIR"])
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    return env


def at_temperature(env, temp):
    """A copy of env whose header sets another junction temperature."""
    with open(env["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    pattern = re.compile(r"(?im)^\s*\.temp\s+\S+\s*$")
    if len(pattern.findall(text)) != 1:
        raise BenchError("header: expected exactly one .temp line")
    name = "cold" if temp < 0 else "hot"
    path = os.path.join(env["SIGNOFF_DIR"], f"header_{name}.spice")
    with open(path, "w") as handle:
        handle.write(pattern.sub(f".temp {temp:g}", text))
    return {**env, "SIGNOFF_HEADER": path, "SIGNOFF_TEMP": f"{temp:g}",
            "SIGNOFF_DIR": os.path.join(env["SIGNOFF_DIR"], name)}


def part(module, function):
    """A function from another part of the project; a missing one fails the bench."""
    try:
        found = getattr(importlib.import_module(module), function)
    except (ImportError, AttributeError) as error:
        raise BenchError(f"{module}.{function} is not available: {error}") from None
    return found


def includes(env, coil=True):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if coil:
        lines.append(f".include {ROOT}/spice/coil.sp")
    lines.append(f".temp {env['SIGNOFF_TEMP']}")
    return lines


def echoed(result, names):
    figures = result.figures()
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{result.folder}: no {', '.join(missing)} in the log")
    return {n: figures[n] for n in names}


# -----------------------------------------------------------------------------
# Bias block
# -----------------------------------------------------------------------------
def bias_levels(env, folder):
    """vcal_a, vcal_m, vcal_b and the pump's bias current, operating point."""
    vdd = env["SIGNOFF_VDD"]
    text = "\n".join([
        f"bias levels, {env['SIGNOFF_CORNER']} at {env['SIGNOFF_TEMP']} C",
        *includes(env, coil=False),
        f"Vdd   vdd 0 {vdd}",
        f"Vpdn  pdn 0 {vdd}",
        "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
        "* the pump's unit diode on icp, the qvco and dividers' inputs as diodes",
        "Vicp  icp icpd 0",
        "Xicp  icpd icpd 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3",
        "Xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=42.6 ps=42.6",
        "Xicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=42.6 ps=42.6",
        "Xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6",
        "Cla vcala 0 1p",
        "Clm vcalm 0 1p",
        "Clb vcalb 0 1p",
        ".control",
        "op",
        "let va = v(vcala)",
        "let vm = v(vcalm)",
        "let vb = v(vcalb)",
        "let ib = i(Vicp)",
        'echo "vcal_a = $&va"',
        'echo "vcal_m = $&vm"',
        'echo "vcal_b = $&vb"',
        'echo "i_bias_cp = $&ib"',
        ".endc",
        ".end",
    ]) + "\n"
    result = run(folder, text)
    levels = echoed(result, ["vcal_a", "vcal_m", "vcal_b", "i_bias_cp"])
    if not 0 < levels["vcal_a"] < levels["vcal_m"] < levels["vcal_b"] < float(vdd):
        raise BenchError(f"calibration levels out of order: {levels}")
    if levels["i_bias_cp"] <= 0:
        raise BenchError(f"no current from the bias block's icp output: {levels['i_bias_cp']}")
    return levels


def grid_for(levels):
    """The tuning grid of every band: the three calibration levels.

    The band search counts at V_CAL_M and the trim at V_CAL_A and V_CAL_B,
    so both read measured points; the bands judged lock within half a band
    step of their V_CAL_M frequency, inside this grid.
    """
    return [levels[name] for name in ("vcal_a", "vcal_m", "vcal_b")]


def fine_grid_for(levels):
    """The finer grid of the bands judged: the calibration levels and their midpoints."""
    a, m, b = grid_for(levels)
    return [a, (a + m) / 2, m, (m + b) / 2, b]


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------
def filter_values(env, folder):
    """r1, c1, c2, r3, c3 of the lpf cell from its two-port admittances.

    Y21 gives R3 and Y22 + Y12 gives C3. Y11 + Y21 is the R1-C1 branch and
    C2: at 1 GHz C1 is a short beside R1 and leaves R1 and C2; at 10 kHz R1
    is negligible beside C1. One correction pass takes the other element out.
    """
    text = "\n".join([
        f"filter admittances, {env['SIGNOFF_CORNER']} at {env['SIGNOFF_TEMP']} C",
        *includes(env, coil=False),
        "V1 cp 0 dc 0.85 ac 1",
        "V2 vt 0 dc 0.85 ac 0",
        "Xlpf 0 cp vt lpf",
        ".control",
        "ac dec 1 10k 1g",
        "let a = -i(V1) - i(V2)",
        "let ylo_r = real(a[0])",
        "let ylo_i = imag(a[0])",
        "let yhi_r = real(a[5])",
        "let yhi_i = imag(a[5])",
        "let g3 = real(i(V2)[3])",
        'echo "ylo_r = $&ylo_r"',
        'echo "ylo_i = $&ylo_i"',
        'echo "yhi_r = $&yhi_r"',
        'echo "yhi_i = $&yhi_i"',
        'echo "g3 = $&g3"',
        "alter V1 ac = 0",
        "alter V2 ac = 1",
        "ac dec 1 10k 1g",
        "let b = -i(V2) - i(V1)",
        "let b3 = imag(b[3])",
        'echo "b3 = $&b3"',
        ".endc",
        ".end",
    ]) + "\n"
    result = run(folder, text)
    return filter_from_admittances(echoed(result, ["ylo_r", "ylo_i", "yhi_r", "yhi_i", "g3", "b3"]))


def filter_from_admittances(y):
    """r1, c1, c2, r3, c3 from Y11 + Y21 at 10 kHz and 1 GHz, -Y21 and Y22 + Y12 at 10 MHz."""
    w_lo, w_mid, w_hi = 2 * np.pi * 10e3, 2 * np.pi * 10e6, 2 * np.pi * 1e9
    if y["g3"] <= 0 or y["b3"] <= 0 or y["yhi_r"] <= 0 or y["ylo_i"] <= 0:
        raise BenchError(f"filter admittances of the wrong sign: {y}")
    r3, c3 = 1.0 / y["g3"], y["b3"] / w_mid
    y_lo, y_hi = complex(y["ylo_r"], y["ylo_i"]), complex(y["yhi_r"], y["yhi_i"])
    c2 = 0.0
    for _ in range(4):
        z_hi = 1.0 / (y_hi - 1j * w_hi * c2)
        z_lo = 1.0 / (y_lo - 1j * w_lo * c2)
        r1, c1 = z_hi.real, -1.0 / (w_lo * z_lo.imag)
        c2 = (y_hi - 1.0 / (r1 + 1.0 / (1j * w_hi * c1))).imag / w_hi
    values = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    if not all(np.isfinite(v) and v > 0 for v in values.values()):
        raise BenchError(f"filter values not positive: {values}")
    return values


# -----------------------------------------------------------------------------
# Loaded qvco: C_VTUNE, feed resistance and start time
# -----------------------------------------------------------------------------
def off_grid(t):
    """t moved a third of a step off the time-step grid.

    A source corner that lands exactly on a multiple of the maximum step
    stopped a run with "timestep too small" at the second band's step.
    """
    return (round(t / MAX_STEP) + 1 / 3) * MAX_STEP


def gray_order(bands):
    """bands in the order of a Gray count, so that most switches toggle one low bit."""
    rank = {code ^ (code >> 1): k for k, code in enumerate(range(32))}
    return sorted(bands, key=lambda band: rank[band])


def cv_schedule(bands):
    """(band, t_band, t_up, t_down) for each band, and the stop time.

    A switch of the two upper bank bits moves the tank amplitude for about
    15 ns, so it gets the long settle.
    """
    plan, t, previous = [], CV_START, None
    for band in bands:
        toggled = 0 if previous is None else band ^ previous
        large = toggled & 0b11000 or bin(toggled).count("1") > 1
        t_up = t + (CV_SETTLE_LONG if large else CV_SETTLE)
        t_down = t_up + CV_HOLD
        plan.append((band, off_grid(t), off_grid(t_up), off_grid(t_down)))
        t = t_down + CV_HOLD
        previous = band
    return plan, t


def qvco_deck(env, bands, vtune, start=False, *, currents):
    """The loaded qvco stepped through bands, VTUNE stepped in each.

    With start, the deck is the start-up run instead: one band, PD falling at
    PD_RELEASE, small kicks every nanosecond standing in for the noise that
    starts the tank, START_LIMIT long. currents are the bias block's output
    currents at the corner (tuning.bias_currents), driven as ideal sources as
    in the tuning decks.
    """
    vdd = float(env["SIGNOFF_VDD"])
    plan, stop = cv_schedule(bands)
    if start:
        plan, stop = [(bands[0], 0.0, START_LIMIT, START_LIMIT)], START_LIMIT
    lines = [
        f"qvco C_VTUNE, {env['SIGNOFF_CORNER']} at {env['SIGNOFF_TEMP']} C",
        *includes(env),
        f"Vdd   vdd 0 {vdd}",
        "* the bias block's currents at this corner (tuning.bias_currents)",
        *part("tuning", "bias_sources")(currents),
        "* PD through the logic's 1k",
        (f"Vpd   pdsrc 0 PWL(0 {vdd} {PD_RELEASE:.4e} {vdd} {PD_RELEASE + 50e-12:.4e} 0)"
         if start else "Vpd   pdsrc 0 0"),
        "Rpd   pdsrc pd 1k",
        "* band code through the logic's 1k, one band after another",
    ]
    for bit in range(5):
        points = []
        for k, (band, t_band, _, _) in enumerate(plan):
            level = vdd if (band >> bit) & 1 else 0.0
            if k == 0:
                points.append((0.0, level))
            else:
                points += [(t_band, points[-1][1]), (t_band + 50e-12, level)]
        pwl = " ".join(f"{a:.5e} {b:.3f}" for a, b in points)
        lines += [f"Vb{bit} bsrc{bit} 0 PWL({pwl})", f"Rb{bit} bsrc{bit} b{bit} 1k"]
    # smooth VTUNE edges centred CV_RAMP after each window start: a PWL
    # corner here stopped runs with "timestep too small"
    width = CV_RAMP / 4
    terms = []
    for _, _, t_up, t_down in ([] if start else plan):
        terms.append(f"+tanh((time-{t_up + CV_RAMP:.6e})/{width:.3e})")
        terms.append(f"-tanh((time-{t_down + CV_RAMP:.6e})/{width:.3e})")
    lines += [
        "* VTUNE from a stiff source, ammeter at the pin",
        f"Bvt   tsrc 0 V = {vtune:.4f} + {CV_STEP / 2:.4f}*(0",
        *[f"+ {term}" for term in terms],
        "+ )",
        f"Rtune tsrc vtsrc {CV_SOURCE_OHM:g}",
        "Vcv   vtsrc vtune 0",
        *LOADED_QVCO,
        START_NOISE if start else RUN_KICK,
        ".options method=trap",
        ".save v(ip) v(in) i(Vcv)",
        f".tran {MAX_STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p",
        ".control",
        "run",
        "let diff = v(ip) - v(in)",
        "wrdata wave.txt diff i(Vcv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


def charge(time, current, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise waves.MeasureError(f"too few samples in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return np.cumsum(np.concatenate([[0.0], np.diff(time[mask]) * 0.5
                                     * (current[mask][1:] + current[mask][:-1])])), time[mask]


def window_mean(time, current, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise waves.MeasureError(f"too few samples in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return float(np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def step_response(time, current, t_step, hold):
    """Charge into the pin over one VTUNE step and its time constant.

    The pin also carries a slow drift (the tank's common mode still settles
    and moves the varactors' gates), taken off as a straight line between
    the current before the step and at the end of the window. The time
    constant is the area between the settled charge and the charge curve
    over the settled charge, less the delay of the source edge's centre.
    """
    before = window_mean(time, current, t_step - BASELINE_SPAN, t_step)
    after = window_mean(time, current, t_step + hold - BASELINE_SPAN, t_step + hold)
    slope = (after - before) / hold
    drift = before + slope * (time - t_step + BASELINE_SPAN / 2)
    q, t = charge(time, current - drift, t_step, t_step + hold)
    settled = q[-1]
    if settled == 0:
        raise waves.MeasureError(f"no charge into VTUNE at {t_step * 1e9:.2f} ns")
    area = np.sum(np.diff(t) * 0.5 * ((1 - q[1:] / settled) + (1 - q[:-1] / settled)))
    return settled, area - CV_RAMP


def cv_figures(time, current, plan):
    """C_VTUNE (F) and the feed time constant (s) of each band of the plan."""
    result = {}
    for band, _, t_up, t_down in plan:
        q_up, tau_up = step_response(time, current, t_up, CV_HOLD)
        q_down, tau_down = step_response(time, current, t_down, CV_HOLD)
        # the ammeter reads current into the pin, so a rising VTUNE draws positive charge
        c = (q_up - q_down) / (2 * CV_STEP)
        if not c > 0:
            raise waves.MeasureError(f"band {band}: C_VTUNE {c:.3e} F not positive")
        result[band] = (c, 0.5 * (tau_up + tau_down))
    return result


def read_wave(folder, columns):
    data = np.loadtxt(os.path.join(folder, "wave.txt"), ndmin=2)
    if data.shape[1] != 2 * columns:
        raise BenchError(f"{folder}/wave.txt: {data.shape[1]} columns, expected {2 * columns}")
    step = np.diff(data[:, 0])
    return data[np.append(step > 0, True)]


def qvco_figures(env, folder, bands, vtune, first):
    """C_VTUNE and r_feed of each band from one transient, the tank running from t = 0.

    The tank starts in band first and then walks the other bands in a Gray count.
    """
    if first not in bands:
        raise BenchError(f"start band {first} is not among the bands {list(bands)}")
    order = [first] + gray_order([b for b in bands if b != first])
    currents = part("tuning", "bias_currents")(env, os.path.join(folder, "bias_op"))
    text, plan = qvco_deck(env, order, vtune, currents=currents)
    run(folder, text, outputs=["wave.txt"])
    data = read_wave(folder, 2)
    time, diff, current = data[:, 0], data[:, 1], data[:, 3]
    per_band = cv_figures(time, current, plan)
    swings = {}
    for band, _, t_up, _ in plan:
        swings[band] = float(np.max(np.abs(diff[(time > t_up - 2e-9) & (time < t_up)])))
        if swings[band] < MIN_SWING:
            raise BenchError(f"band {band}: tank swing {swings[band]:.3f} V before its VTUNE step")
    feeds = [tau / c - CV_SOURCE_OHM for c, tau in per_band.values()]
    if not all(r > 0 for r in feeds):
        raise BenchError(f"feed resistance not positive: {feeds}")
    return ({band: c for band, (c, _) in per_band.items()}, float(np.median(feeds)),
            swings[first])


def start_figure(env, folder, band, vtune, settled):
    """PD falling to 90% of the settled swing, from noise-sized kicks."""
    currents = part("tuning", "bias_currents")(env, os.path.join(folder, "bias_op"))
    text, _ = qvco_deck(env, [band], vtune, start=True, currents=currents)
    run(folder, text, outputs=["wave.txt"])
    data = read_wave(folder, 2)
    reached = first_cycle_reaching(data[:, 0], data[:, 1], 0.9 * settled)
    if reached is None:
        raise BadValue(f"band {band}: the tank did not reach 90% of its {settled:.3f} V swing "
                       f"within {START_LIMIT * 1e9:.0f} ns of PD falling")
    return reached - (PD_RELEASE + 25e-12)


def first_cycle_reaching(time, diff, level):
    """End of the first cycle whose peak |diff| reaches level, or None."""
    edges = waves.crossings(time, diff, 0.0)
    for a, b in zip(edges[:-1], edges[1:]):
        mask = (time >= a) & (time <= b)
        if np.any(mask) and np.max(np.abs(diff[mask])) >= level:
            return float(b)
    return None


# -----------------------------------------------------------------------------
# div16 restart
# -----------------------------------------------------------------------------
def div16_deck(env):
    """div16_tb.sp at 2.0 GHz on the corner's header and netlist."""
    with open(os.path.join(ROOT, "benches", "div16_tb.sp")) as handle:
        text = handle.read()
    swaps = [(".include header.spice", "\n".join(includes(env, coil=False))),
             (".include cells.spice", ""),
             ("foreach fmhz 2000 500 3000", "foreach fmhz 2000")]
    for old, new in swaps:
        if text.count(old) != 1:
            raise BenchError(f"div16_tb.sp: expected one `{old}`")
        text = text.replace(old, new)
    return text


def fb_edge(figures):
    """FB's 10 to 90 % rise (s) from the div16 bench's figures at 2.0 GHz."""
    if "fb_rise_ps_2000" not in figures:
        raise BenchError("div16_tb.sp gave no fb_rise_ps_2000")
    rise = float(figures["fb_rise_ps_2000"]) * 1e-12
    if not 1e-12 < rise < 500e-12:
        raise BenchError(f"div16_tb.sp: FB rise {rise * 1e12:g} ps is no edge")
    return rise


def div16_figures(env, folder):
    """n_restart (2 GHz cycles from the RSTB release to FB's first rising edge),
    the taps' delay and window and FB's rise, from one run of div16_tb.sp."""
    figures = run(folder, div16_deck(env)).figures()
    if "latency_cycles_2000" not in figures:
        raise BenchError(f"{folder}: div16_tb.sp gave no latency_cycles_2000")
    return {"n_restart": figures["latency_cycles_2000"], **tap_window(figures),
            "fb_rise": fb_edge(figures)}


TAP_FIGURES = ("state_first_change_ps_2000", "state_settled_ps_2000", "wrong_states_2000")


def tap_window(figures, t_clk=1.0 / (N_DIV * F_REF / 2)):
    """t_tap_delay (CLK rising edge to the first state-bit change) and t_taps
    (first to last change) from the div16 bench's figures at 2.0 GHz."""
    missing = [n for n in TAP_FIGURES if n not in figures]
    if missing:
        raise BenchError(f"div16_tb.sp gave no {', '.join(missing)}")
    first, settled, wrong = (float(figures[n]) for n in TAP_FIGURES)
    if not all(np.isfinite([first, settled, wrong])):
        raise BenchError(f"div16_tb.sp: taps not finite: {first}, {settled}, {wrong}")
    if wrong != 0:
        raise BadValue(f"div16 read {wrong:g} wrong states, so its taps' window is bad")
    if not 0.0 < first <= settled or (settled - first) * 1e-12 >= t_clk:
        raise BenchError(f"div16_tb.sp: taps from {first} to {settled} ps are no window "
                         f"within a {t_clk * 1e12:.0f} ps cycle")
    return {"t_tap_delay": first * 1e-12, "t_taps": (settled - first) * 1e-12}


# -----------------------------------------------------------------------------
# Tuning table and the bands judged
# -----------------------------------------------------------------------------
def tuning_table(env, folder, codes, levels, start=TUNING_START):
    curves = part("tuning", "curves")
    os.makedirs(folder, exist_ok=True)
    table = curves({**env, "SIGNOFF_DIR": folder}, folder, list(codes), list(levels), 1, start)
    missing = [c for c in codes if c not in table]
    if missing:
        raise BenchError(f"tuning curves missing codes {missing}")
    for code in codes:
        if len(table[code]) != len(levels):
            raise BenchError(f"code {code}: {len(table[code])} frequencies for {len(levels)} levels")
    return {code: [float(f) for f in table[code]] for code in codes}


PUMP_NAMES = ("i_unit", *(f"icp_up_bit{k}" for k in range(5)),
              *(f"icp_dn_bit{k}" for k in range(5)), "q_offset", "t_reset", "t_pfd",
              "q_code", "k_pd", "ng")
PUMP_CODE = 16              # the pump code where no lock point is known


def pump_values(env, folder, v_out, standby=True, code=PUMP_CODE, *, fb_rise):
    """The pump's figures at one code, with i_leak and t_wake when standby is
    asked for, and the detector's gain (k_pd and its curve), FB's edge rising
    in fb_rise from 10 to 90 %.

    t_wake is None when the pump is not matched within its wake window.
    """
    measure = part("pump", "pump_figures" if standby else "lock_figures")
    figures = measure(env, folder, v_out, code, fb_rise=fb_rise)
    names = PUMP_NAMES + (("i_leak", "t_wake") if standby else ())
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"the pump bench gave no {', '.join(missing)}")
    curve = [f"g_{kind}_{k}" for kind in ("err", "q") for k in range(int(figures["ng"]))]
    missing = [n for n in curve if figures.get(n) is None]
    if missing:
        raise BenchError(f"the pump bench gave no {', '.join(missing)}")
    values = {n: None if figures[n] is None else float(figures[n]) for n in names + tuple(curve)}
    values["q_code"], values["ng"] = int(figures["q_code"]), int(figures["ng"])
    return values


def print_gain(pump, cpu_s=None):
    """k_pd and the charge beyond q_offset as a share of Icp at each error."""
    icp = bandlib.pump_current(pump["q_code"], *paramlib.bit_currents(pump))
    print(f"pump_gain_code = {pump['q_code']}")
    print(f"k_pd = {pump['k_pd']:.4f}")
    for k in range(pump["ng"]):
        error = pump[f"g_err_{k}"]
        share = (pump[f"g_q_{k}"] - pump["q_offset"]) / (icp * error)
        print(f"pump_share_{'p' if error > 0 else 'm'}{abs(error) * 1e12:.0f}ps = {share:.4f}")
    if cpu_s is not None:
        print(f"cpu_pump_detector_min = {cpu_s / 60:.2f}")


def detector_cpu_s(folder):
    """ngspice's analysis time of the pump's detector deck (zero error and gain), s."""
    path = os.path.join(folder, "pump_detector", "run.log")
    try:
        with open(path, errors="replace") as handle:
            found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", handle.read())
    except OSError as error:
        raise BenchError(f"detector deck: {error}") from None
    if not found:
        raise BenchError(f"{path}: no analysis time")
    return float(found[-1])


def lock_point(curve, bias, k_target, target=F_TARGET):
    """(VTUNE, code) where the calibration locks a band's curve at target."""
    code, _, _ = bandlib.trim(curve, bias["vcal_a"], bias["vcal_b"], F_REF, k_target)
    return curve.vtune_at(target), code


# -----------------------------------------------------------------------------
# RNM runner
# -----------------------------------------------------------------------------
def rnm(params_path, case, names, extra=(), folder=None):
    script = os.path.join(ROOT, "model", "rnm.py")
    if not os.path.isfile(script):
        raise BenchError("model/rnm.py is missing")
    command = [sys.executable, script, params_path, "--case", case, *extra]
    # bounded by simulated time in rnm_run.sv (the search's 400 us, two count
    # windows a wake), never by the clock
    proc = subprocess.run(command, capture_output=True, text=True, cwd=folder or ROOT)
    if proc.returncode != 0:
        raise BenchError(f"rnm.py --case {case} exited {proc.returncode}: {proc.stderr.strip()[-400:]}")
    found = dict(re.findall(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", proc.stdout))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"rnm.py --case {case} printed no {', '.join(missing)}")
    return {n: float(found[n]) for n in names}


# -----------------------------------------------------------------------------
# Bench model
# -----------------------------------------------------------------------------
def preflight(corner, bench):
    """Every part that the bench calls, before any simulation is spent."""
    k_target = bandlib.read_k_target(looplib.CONTROL)
    part("tuning", "curves")
    part("pump", "pump_figures" if bench == "model" else "lock_figures")
    if not os.path.isfile(os.path.join(ROOT, "model", "rnm.py")):
        raise BenchError("model/rnm.py is missing")
    if bench == "model" and corner == "tt":
        part("noise", "rj_estimate")
    return k_target


def corner_params(env, bias, levels, table, filt, cv, r_feed, pump):
    values = {"f_ref": F_REF, "n_div": N_DIV, "vdd": float(env["SIGNOFF_VDD"]),
              "temp": float(env["SIGNOFF_TEMP"]),
              "vcal_a": bias["vcal_a"], "vcal_m": bias["vcal_m"], "vcal_b": bias["vcal_b"]}
    values.update(pump)
    values.update(filt)
    values["r_feed"] = r_feed
    values.update(paramlib.table_values(levels, table))
    values.update({f"cv_{b}": c for b, c in sorted(cv.items())})
    return values


def largest_magnitude(values):
    """The value of largest magnitude, with its sign; refuses none or a non-finite one."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError(f"no finite values to take the largest of: {values}")
    return max(values, key=abs)


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")


def bench_model(env):
    work = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    started = time.process_time()
    cpu = CpuLedger()
    left_out = {}               # figure: why it is not printed
    k_target = preflight(corner, "model")
    print(f"K_TARGET = {k_target}")

    # short runs first, so that a part that fails costs little
    bias = bias_levels(env, os.path.join(work, "bias"))
    for name in ("vcal_a", "vcal_m", "vcal_b"):
        print(f"{name} = {bias[name]:.4f}")
    cpu.mark("bias")
    pump = {}                   # the pump's own figures follow the tuning: see below
    pump.update(div16_figures(env, os.path.join(work, "div16")))
    fb_rise = pump.pop("fb_rise")
    print(f"fb_rise_ps = {fb_rise * 1e12:.2f}")
    cpu.mark("div16")
    filt = filter_values(env, os.path.join(work, "filter"))
    cpu.mark("filter")

    # every band at V_CAL_M, where the band search counts; the bands judged
    # (those it picks for the targets) on the finer grid, after a settled start
    levels = grid_for(bias)
    vcal_m = bias["vcal_m"]
    at_m = tuning_table(env, os.path.join(work, "tuning"), range(32), [vcal_m])
    search = {b: bandlib.Level(vcal_m, f[0], b) for b, f in at_m.items()}
    judged = picked_bands(search, vcal_m)
    print(f"bands judged: {' '.join(str(b) for b in judged)}")
    cpu.mark("tuning")
    fine_levels = fine_grid_for(bias)
    rest = tuning_table(env, os.path.join(work, "tuning_fine"), judged,
                        [v for v in fine_levels if v != vcal_m], start=JUDGED_START)
    fine = {b: merged([vcal_m], at_m[b], fine_levels, rest[b]) for b in judged}
    table = {b: [fine[b][fine_levels.index(v)] for v in levels] for b in judged}
    cpu.mark("tuning_fine")
    start_band = bandlib.pick_band(search, vcal_m, F_TARGET)
    cv, r_feed, amplitude = qvco_figures(env, os.path.join(work, "qvco"),
                                         sorted(set(judged) | {start_band}),
                                         bias["vcal_m"], start_band)
    cpu.mark("c_vtune")

    # the pump and detector at the lock point of the band that the cold start
    # locks in (4.000 GHz), at the code the trim sets for it
    if start_band not in fine:
        raise BenchError(f"start band {start_band} is not among the bands judged {judged}")
    v_lock, lock_code = lock_point(bandlib.Curve(fine_levels, fine[start_band], start_band),
                                   bias, k_target)
    print(f"pump_v_lock = {v_lock:.4f}")
    measured = pump_values(env, os.path.join(work, "pump"), v_lock, code=lock_code,
                           fb_rise=fb_rise)
    detector_s = detector_cpu_s(os.path.join(work, "pump"))
    pump.update(measured)
    if pump["t_wake"] is None:
        reason = "the pump is not matched within its wake window (pump_figures), so t_wake is bad"
        left_out.update(coldstart_us=reason, relock_us=reason, relock_lol=reason)
    print_gain(pump, detector_s)
    cpu.mark("pump")
    values = corner_params(env, bias, levels, table, filt, cv, r_feed, pump)
    values.update(paramlib.table_values(fine_levels, fine, fine=True))
    values.update(paramlib.mid_values({b: f[0] for b, f in at_m.items() if b not in judged}))
    for name in ("r1", "c1", "c2", "r3", "c3", "r_feed", "i_unit", "n_restart",
                 "q_offset", "t_reset", "t_pfd", "i_leak", "t_wake", "t_tap_delay", "t_taps"):
        if values[name] is not None:
            print(f"{name} = {values[name]:.5g}")
    print(f"tank_swing_v = {amplitude:.4f}")
    print(f"start band: {start_band}")

    # loop model over the judged bands
    points = looplib.evaluate({n: v for n, v in values.items() if v is not None}, k_target)
    print(looplib.table(points))
    for name, value in looplib.summary(points).items():
        print_figure(name, value)
    cpu.mark("loop_model")

    # the start time completes the parameter set that the RNM reads
    try:
        values["t_start"] = start_figure(env, os.path.join(work, "start"), start_band,
                                         bias["vcal_m"], amplitude)
        print(f"t_start = {values['t_start']:.5g}")
    except BadValue as problem:
        values["t_start"] = None
        reason = f"the qvco does not start within its window, so t_start is bad: {problem}"
        for name in ("coldstart_us", "relock_us", "relock_lol"):
            left_out.setdefault(name, reason)
    cpu.mark("start")
    params_path = os.path.join(work, "params.txt")
    bad = sorted(n for n, v in values.items() if v is None)
    paramlib.write(params_path, {n: v for n, v in values.items() if v is not None}, comments=[
        f"Posqua model parameters, corner {corner}, measured by the model bench",
        "(benches/closed_loop.py --bench model) on transistors, the qvco extracted, other blocks schematic",
        *([f"left out as measured bad: {', '.join(bad)}"] if bad else [])])
    values = paramlib.read(params_path, [n for n in paramlib.SCALARS if n not in bad])
    paramlib.gain_curve(values)

    # RNM runs, unless a parameter they read is bad
    if "coldstart_us" not in left_out:
        cold = rnm(params_path, "coldstart", ["coldstart_locked", "coldstart_us"])
        print_figure("coldstart_us", cold["coldstart_us"], 3)
        if not cold["coldstart_locked"]:
            # a measured outcome, as an unsettled count is in the tuning bench
            print(f"closed_loop.py: the RNM found no lock from power-up; coldstart_us "
                  f"= {cold['coldstart_us']:.0f} is the search's end, a lower bound",
                  file=sys.stderr)
            left_out.update(relock_us="the RNM found no lock from power-up",
                            relock_lol="the RNM found no lock from power-up")
        cpu.mark("rnm_coldstart")
    if "relock_us" not in left_out:
        firsts = [f"relock_phase{k}_first_ps" for k in range(RELOCK_WAKES)]
        relock = rnm(params_path, "relock", ["relock_us", "relock_lol", *firsts])
        print_figure("relock_us", relock["relock_us"], 3)
        print_figure("relock_lol", int(relock["relock_lol"]))
        # the tail after a wake scales with its first edge's error (design
        # review, the held-out settling check)
        print_figure("relock_first_ps_max", largest_magnitude([relock[n] for n in firsts]), 1)
        cpu.mark("rnm_relock")

    if corner == "tt":
        estimate = part("noise", "rj_estimate")(env, os.path.join(work, "noise"), values)
        if "rj_ps" not in estimate:
            raise BenchError("rj_estimate gave no rj_ps")
        print_figure("rj_ps", float(estimate["rj_ps"]), 4)
        cpu.mark("noise")

    cpu.report()
    print(f"cpu_minutes = {cpu_minutes(started):.2f}")
    for name, reason in left_out.items():
        print(f"closed_loop.py: {name} not given: {reason}", file=sys.stderr)
    return 0


def merged(levels, freqs, more_levels, more_freqs):
    """One band's frequencies on the union of two grids, ascending."""
    found = dict(zip(levels, freqs))
    extra = [v for v in more_levels if v not in found]
    if len(extra) != len(more_freqs):
        raise BenchError(f"{len(more_freqs)} frequencies for the levels {extra}")
    found.update(zip(extra, more_freqs))
    return [found[v] for v in sorted(found)]


def picked_bands(search, vcal_m):
    """The bands that the band search picks for the targets, from V_CAL_M.

    search maps each band counted to a Curve or a Level (bands.py).
    """
    points, _ = bandlib.targets(search, vcal_m)
    return sorted({bandlib.pick_band(search, vcal_m, t) for t in points})


def cpu_minutes(started):
    """CPU of this process and every finished child (ngspice, the RNM)."""
    children = os.times()
    return (time.process_time() - started + children.children_user
            + children.children_system) / 60.0


# -----------------------------------------------------------------------------
# Bench loop: the two-run form
# -----------------------------------------------------------------------------
def supply_and_controls(vdd, pump, band=None):
    """Supply sources and each static control through 1 kohm to its rail.

    The band code's lines are left out when band is None (no qvco in the deck).
    """
    lines = ["* supply and static controls", f"Vdd  vdd 0 {vdd}", "Vss  vss 0 0"]
    static = {"pd_n": 1, "pd": 0, "cal": 0, "cs1": 0, "cs0": 0}
    for k in range(5):
        if band is not None:
            static[f"b{k}"] = (band >> k) & 1
        static[f"c{k}"] = (pump >> k) & 1
    for name, level in static.items():
        lines.append(f"R{name} {name} {'vdd' if level else 'vss'} 1k")
    return lines


def ref_source(vdd, delay):
    """The 125 MHz reference source, 50 ps edges, first rising at delay."""
    return (f"Vref ref_s 0 PULSE(0 {vdd} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})")


def deck(env, *, band, pump, vtune, mode, t_stop, t_rstb=None, waves_file="waves.txt",
         probes=None, align=None):
    """One transient of the whole top level.

    mode "open":   VTUNE preset and floating on the filter, pump idle.
    mode "aligned": as open until align["hold"], where the run stops, measures
    FB's first edge after the release, sets REF to lead the FB edge
    align["cycles"] later by REF_LEAD and EN to rise on the REF falling edge
    before it, and resumes; it echoes that FB edge as first_fb.
    """
    if mode not in ("open", "aligned"):
        raise BenchError(f"deck: no mode {mode!r}")
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"Posqua loop bench, {env['SIGNOFF_CORNER']}, {mode}",
        *includes(env),
        f".include {ROOT}/spice/posqua_top.sp",
        "",
        *supply_and_controls(vdd, pump, band),
    ]

    lines.append("* enable and divider reset, real edges through 100 ohm")
    if mode == "aligned":
        lines.append(f"Ven  en_s 0 PULSE(0 {vdd} 1 100p 100p 1 2)")
    else:
        lines.append("Ven  en_s 0 0")
    lines.append("Ren  en_s en 100")
    if t_rstb is None:
        lines.append("Vrst rst_s 0 0")
    else:
        lines.append(f"Vrst rst_s 0 PULSE(0 {vdd} {t_rstb:.6e} 100p 100p 1 2)")
    lines.append("Rrst rst_s rstb 100")

    lines.append("* reference, 50 ps edges through 50 ohm")
    # aligned: held low until the run stops and sets it
    lines.append(ref_source(vdd, 1.0 if mode == "aligned" else REF_SOURCE_FIRST))
    lines.append("Rref ref_s ref 50")

    lines.append("* the synthesizer, mixer switch gates on its outputs")
    lines.append("Xtop vdd vss ref pd_n pd en rstb cal cs1 cs0 b4 b3 b2 b1 b0 c4 c3 c2 c1 c0")
    lines.append("+ lo_i lo_ib lo_q lo_qb fb lockwin s3 s2 s1 s0 vtune")
    lines.append("+ gate gate2 k3 k2 k1 k0 posqua_top")
    lines.append("* count gate idle low, as between counts")
    lines.append("Rgate gate vss 1k")
    for out in ("lo_i", "lo_ib", "lo_q", "lo_qb"):
        lines.append(f"Cmix_{out} {out} vss 30f")

    lines.append(f".ic v(vtune)={vtune:.5f}")
    lines.append(".ic v(xtop.ip)={0:.4f} v(xtop.in)={1:.4f}".format(*KICK_I))
    lines.append(".ic v(xtop.qp)={0:.4f} v(xtop.qn)={1:.4f}".format(*KICK_Q))

    vectors = probes or ["v(ref)", "v(fb)", "v(xtop.ip)-v(xtop.in)", "v(vtune)"]
    lines += ["", ".control", "option method=trap klu"]
    if mode == "aligned":
        lead = REF_LEAD + align["ref_path"] + REF_EDGE / 2
        lines += [f"stop when time > {align['hold']:.6e}",
                  f"tran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}",
                  f"meas tran fb_release when v(fb)={vdd / 2:.4f} rise=1 from={t_rstb:.6e}",
                  f"let first_fb = fb_release + {align['cycles']} * {T_REF:.6e}",
                  f"let ref_delay = first_fb - {lead:.6e} - {T_REF:.6e}",
                  f"let en_delay = first_fb - {REF_LEAD:.6e} - {T_REF / 2:.6e}",
                  "echo first_fb = $&first_fb",
                  f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay {REF_EDGE:.3e} {REF_EDGE:.3e} "
                  f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e} ]",
                  f"alter @ven[pulse] = [ 0 {vdd} $&en_delay 100p 100p 1 2 ]",
                  "delete all",
                  "resume"]
    else:
        lines.append(f"tran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}")
    lines += [f"wrdata {waves_file} " + " ".join(vectors),
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_timed(folder, text, outputs=("waves.txt",)):
    result = run(folder, text, outputs=list(outputs))
    if result.analysis_s is None:
        raise BenchError(f"no analysis time in {folder}/run.log")
    return result


def prerun(env, band, pump, v_lock, t_rstb, vdd, name):
    """Pump idle: FB edges, the oscillator frequency and the REF path delay."""
    t_stop = t_rstb + FIRST_EDGE_MAX
    text = deck(env, band=band, pump=pump, vtune=v_lock, mode="open", t_stop=t_stop,
                t_rstb=t_rstb)
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    run_timed(folder, text)
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"), ["ref", "fb", "tank", "vtune"])
    fb = waves.crossings(t, v["fb"], vdd / 2)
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
        "f_osc": (span.size - 1) / (span[-1] - span[0]),
        "ref_path": float(ref[0] - (REF_SOURCE_FIRST + REF_EDGE / 2)),
        "fb_rise": waves.first_rise(t, v["fb"], 0.1 * vdd, 0.9 * vdd, t_rstb),
    }


def standby_power(env, band, pump, vdd):
    """Supply power with PD high, EN low and the divider in reset."""
    text = deck(env, band=band, pump=pump, vtune=0.85, mode="open", t_stop=3e-9,
                probes=["i(vdd)"])
    if text.count("Rpd pd vss 1k") != 1:
        raise BenchError("standby deck: PD control line not found")
    text = text.replace("Rpd pd vss 1k", "Rpd pd vdd 1k")
    folder = os.path.join(env["SIGNOFF_DIR"], "standby")
    run_timed(folder, text)
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"), ["idd"])
    return float(-np.mean(v["idd"][t >= 2e-9]) * vdd * 1e3)


def predicted_band(freqs, target=F_TARGET):
    """The code whose frequency a fit of the bank gives nearest target.

    freqs maps three or more codes to their frequency at one VTUNE. The bank
    adds capacitance nearly in proportion to the code, so 1/f^2 is fitted by
    a parabola in the code, which also takes the switches' share.
    """
    codes = sorted(freqs)
    if len(codes) < 3:
        raise BenchError(f"a bank fit needs three codes, got {codes}")
    f = np.array([freqs[c] for c in codes], dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BenchError(f"bank fit: frequencies not positive: {freqs}")
    fit = np.polyfit(np.array(codes, dtype=float), 1.0 / f ** 2, 2)
    grid = np.arange(32)
    return int(grid[np.argmin(np.abs(1.0 / np.sqrt(np.polyval(fit, grid)) - target))])


def nearest_band(env, work, vcal_m):
    """The band nearest 4.000 GHz at V_CAL_M, as the calibration's search ends.

    Three codes give a fit of the bank; the predicted code and its neighbours
    are counted, and the search walks on while the nearest is at an edge of
    the codes counted.
    """
    picks = tuning_table(env, os.path.join(work, "search_fit"), SEARCH_FIT_CODES, [vcal_m])
    guess = predicted_band({c: f[0] for c, f in picks.items()})
    todo = [c for c in range(max(0, guess - 1), min(31, guess + 1) + 1) if c not in picks]
    step = 0
    while todo:
        step += 1
        picks.update(tuning_table(env, os.path.join(work, f"search_{step}"), todo, [vcal_m]))
        band = min(sorted(picks), key=lambda b: abs(picks[b][0] - F_TARGET))
        todo = [c for c in (band - 1, band + 1) if 0 <= c <= 31 and c not in picks]
    band = min(sorted(picks), key=lambda b: abs(picks[b][0] - F_TARGET))
    return band, picks


def locked_band(env, work, bias, k_target):
    """The band the calibration picks for 4.000 GHz, its curve, lock VTUNE and code."""
    band, _ = nearest_band(env, work, bias["vcal_m"])
    m, a, b = bias["vcal_m"], bias["vcal_a"], bias["vcal_b"]
    levels = [a - GRID_MARGIN, a, (a + m) / 2, m, (m + b) / 2, b, b + GRID_MARGIN]
    table = tuning_table(env, os.path.join(work, "stair"), [band], levels)
    curve = bandlib.Curve(levels, table[band], band)
    code, dcount, secant = bandlib.trim(curve, a, b, F_REF, k_target)
    v_lock = curve.vtune_at(F_TARGET)
    return band, levels, table, curve, code, dcount, v_lock


def agreement(transistor, model):
    """Largest per-cycle difference over the compared cycles, % of the first error."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    compared = min(transistor.size, model.size)
    if compared < 2:
        raise BenchError(f"only {compared} cycles to compare")
    if transistor[0] == 0:
        raise BenchError("the first transistor error is zero: no step to compare")
    return float(100.0 * np.max(np.abs(model[:compared] - transistor[:compared]))
                 / abs(transistor[0])), compared


def worse_agreement(*parts):
    """The largest of the agreement figures (%); refuses none or a non-finite one."""
    parts = [float(p) for p in parts]
    if not parts or not all(np.isfinite(parts)) or min(parts) < 0:
        raise BenchError(f"agreement figures not finite and positive: {parts}")
    return max(parts)


def read_step(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 2:
                raise BenchError(f"{path}:{number}: not `cycle error_s`: {line!r}")
            try:
                rows.append((int(parts[0]), float(parts[1])))
            except ValueError:
                raise BenchError(f"{path}:{number}: unreadable: {line!r}") from None
    cycles = [c for c, _ in rows]
    if not rows or cycles != list(range(cycles[0], cycles[0] + len(rows))):
        raise BenchError(f"{path}: cycles missing or out of order")
    return [e for _, e in rows]


def bench_loop(env):
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    started = time.process_time()
    report = {"corner": env["SIGNOFF_CORNER"]}
    k_target = preflight(env["SIGNOFF_CORNER"], "loop")

    # what the comparison presets
    bias = bias_levels(env, os.path.join(work, "bias"))
    band, levels, table, curve, pump, dcount, v_lock = locked_band(env, work, bias, k_target)
    kvco = curve.slope(v_lock)
    cv, r_feed, _ = qvco_figures(env, os.path.join(work, "qvco"), [band], v_lock, band)
    filt = filter_values(env, os.path.join(work, "filter"))

    # one pre-run, pump idle, divider released once the oscillator has settled:
    # the top level's frequency at the band curve's lock voltage gives the
    # offset of the whole top level from the tuning bench, which moves the
    # preset along the curve's own shape; its first FB edge is the edge that
    # the pump decks and the settling run give their behavioural FB
    t_rstb = T_SETTLE
    pre = prerun(env, band, pump, v_lock, t_rstb, vdd, "prerun")
    print(f"fb_rise_ps = {pre['fb_rise'] * 1e12:.2f}")

    # the pump at the lock point and the trimmed code, as the loop runs it
    pump_figures = pump_values(env, os.path.join(work, "pump"), v_lock, standby=False, code=pump,
                               fb_rise=pre["fb_rise"])
    print_gain(pump_figures, detector_cpu_s(os.path.join(work, "pump")))
    loop_values = {"f_ref": F_REF, "n_div": N_DIV, "vdd": vdd, "temp": float(env["SIGNOFF_TEMP"])}
    loop_values.update({n: pump_figures[n] for n in paramlib.LOOP if n in pump_figures})
    loop_values.update(paramlib.gain_values(pump_figures))
    loop_values.update(filt)
    loop_values["r_feed"] = r_feed
    loop_values.update(paramlib.table_values(levels, table))
    loop_values[f"cv_{band}"] = cv[band]
    params_path = os.path.join(work, "params.txt")
    paramlib.write(params_path, loop_values, comments=[
        f"Posqua loop parameters of band {band}, corner {env['SIGNOFF_CORNER']}, measured by",
        "the loop bench (benches/closed_loop.py --bench loop) on transistors, the qvco extracted, other blocks schematic"])
    paramlib.gain_curve(paramlib.read(params_path, paramlib.LOOP))
    up, dn = paramlib.bit_currents(loop_values)
    icp = bandlib.pump_current(pump, up, dn)
    report.update(vcal=bias, band=band, v_lock=v_lock, kvco_mhz_per_v=kvco / 1e6,
                  pump_code=pump, dcount=dcount, icp_ma=icp * 1e3, c_vtune_pf=cv[band] * 1e12)
    print(f"band = {band}")
    print(f"v_lock = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"pump_code = {pump}")
    print(f"icp_ma = {icp * 1e3:.4f}")
    print(f"c_vtune_pf = {cv[band] * 1e12:.4f}")

    offset_hz = pre["f_osc"] - curve.frequency(v_lock)
    report["prerun"] = {"v_lock": v_lock, "f_osc": pre["f_osc"], "offset_hz": offset_hz}
    print(f"prerun_f_osc_ghz = {pre['f_osc'] / 1e9:.5f}")
    if not curve.reaches(F_TARGET - offset_hz):
        raise BenchError(f"the band's curve does not reach {(F_TARGET - offset_hz) / 1e9:.5f} GHz, "
                         "its lock point once the top level's offset is counted")
    v_top = curve.vtune_at(F_TARGET - offset_hz)
    report["v_lock_top"] = v_top
    print(f"v_lock_top = {v_top:.4f}")

    # run 1, transistors: ten REF cycles started in lock. The run stops once
    # FB runs, takes FB's first edge after the release, and sets REF to lead
    # the FB edge ALIGN_CYCLES later by 50 ps, with EN rising on the REF
    # falling edge before it (the FB phase at the release follows the whole
    # start, so no pre-run can place it)
    hold = t_rstb + FIRST_EDGE_MAX
    t_stop = hold + (ALIGN_CYCLES + TRANSISTOR_CYCLES + 0.5) * T_REF
    probes = ["v(ref)", "v(fb)", "v(xtop.ip)-v(xtop.in)", "v(vtune)",
              "v(lo_i)", "v(lo_ib)", "v(lo_q)", "v(lo_qb)", "i(vdd)"]
    text = deck(env, band=band, pump=pump, vtune=v_top, mode="aligned", t_stop=t_stop,
                t_rstb=t_rstb, probes=probes,
                align={"hold": hold, "cycles": ALIGN_CYCLES, "ref_path": pre["ref_path"]})
    folder = os.path.join(work, "transistors")
    closed = run_timed(folder, text)
    first = echoed(closed, ["first_fb"])["first_fb"]
    if not hold + T_REF < first < t_stop - TRANSISTOR_CYCLES * T_REF:
        raise BenchError(f"transistor run: FB edge {first * 1e9:.3f} ns is not where the run can compare")
    t_en = first - REF_LEAD - T_REF / 2
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"),
                             ["ref", "fb", "tank", "vtune", "lo_i", "lo_ib", "lo_q",
                              "lo_qb", "idd"])
    ref = waves.crossings(t, v["ref"], vdd / 2)
    fb = waves.crossings(t, v["fb"], vdd / 2)
    vco = waves.crossings(t, v["tank"], 0.0)
    fb = fb[fb > t_en]
    ref_pair, fb_pair = waves.pair_edges(ref, fb, T_REF)
    error = fb_pair - ref_pair
    if error.size < TRANSISTOR_CYCLES:
        raise BenchError(f"transistor run: only {error.size} compared edges")
    counts = [waves.cycles_between(vco, a, b) for a, b in zip(fb_pair[:-1], fb_pair[1:])]
    right_count = int(all(c == N_DIV for c in counts))
    v_first = window_mean(t, v["vtune"], ref_pair[0] - T_REF / 2, ref_pair[0])
    v_last = window_mean(t, v["vtune"], ref_pair[-2], ref_pair[-1])
    right_sign = correction_right(error, v_last - v_first, kvco)
    window = (fb_pair[0], fb_pair[-1])
    mask = (t >= window[0]) & (t <= window[1])
    idd = -np.trapezoid(v["idd"][mask], t[mask]) / (window[1] - window[0])
    power = idd * vdd * 1e3
    duties = [waves.duty_cycle(t, v[o], vdd / 2, *window) for o in ("lo_i", "lo_ib", "lo_q", "lo_qb")]
    duty = waves.worst_from_half(duties)
    standby = standby_power(env, band, pump, vdd)

    # run 2, the settling run: pfd, pump and filter on transistors, the
    # oscillator and dividers behavioural on the band's measured curve, from
    # the same lock voltage on that curve and a REF edge 50 ps early
    point = part("pump", "bias_point")(env, os.path.join(work, "settling_bias"), v_lock)
    text = settling_deck(env, curve=curve, pump=pump, vtune=v_lock, cv=cv[band], r_feed=r_feed,
                         cycles=CLOSED_CYCLES, fb_rise=pre["fb_rise"], point=point)
    folder = os.path.join(work, "settling")
    settling = run_timed(folder, text)
    ts, vs = waves.read_wrdata(os.path.join(folder, "waves.txt"), ["ref", "fb", "vtune"])
    s_ref = waves.crossings(ts, vs["ref"], vdd / 2)
    s_fb = waves.crossings(ts, vs["fb"], vdd / 2)
    s_fb = s_fb[s_fb > BEHAVIOURAL_FIRST - REF_LEAD - T_REF / 2]
    s_ref_pair, s_fb_pair = waves.pair_edges(s_ref, s_fb, T_REF)
    s_error = s_fb_pair - s_ref_pair
    if s_error.size < LOCK_WINDOW + 1:
        raise BenchError(f"settling run: only {s_error.size} compared edges")
    s_last = s_error[-LOCK_WINDOW:]
    settled = int(bool(np.all(np.abs(s_last) <= LOCK_TOLERANCE)))
    settle = settle_time(list(s_error), LOCK_TOLERANCE, LOCK_WINDOW)
    locked = int(settled and right_count and right_sign)

    # the RNM loop from each run's start: the same first error, the same
    # oscillator frequency on the band's curve
    model_err = rnm_step(work, params_path, band, pump, v_lock, float(error[0]), error.size,
                         "rnm_step.txt")
    agree_transistors, compared = agreement(error, model_err)
    model_settling = rnm_step(work, params_path, band, pump, v_lock, float(s_error[0]),
                              s_error.size, "rnm_step_settling.txt")
    agree_settling, _ = agreement(s_error, model_settling)
    # the row judges the worse of the two runs: the ten transistor cycles
    # show the proportional path only, the settling run the whole step
    agree = worse_agreement(agree_transistors, agree_settling)

    report.update(error_ps=[e * 1e12 for e in error], counts=counts, right_count=right_count,
                  right_sign=right_sign, vtune_move_mv=(v_last - v_first) * 1e3,
                  settling_error_ps=[e * 1e12 for e in s_error], settled=settled,
                  agree_pct=agree, agree_transistors_pct=agree_transistors,
                  compared_cycles=compared,
                  model_error_ps=[e * 1e12 for e in model_err],
                  model_settling_error_ps=[e * 1e12 for e in model_settling],
                  agree_settling_pct=agree_settling, locked=locked,
                  settle_ns=None if settle is None else settle * 1e9,
                  power_mw=power, duty_pct=duties, standby_mw=standby,
                  transistor_cpu_s=closed.analysis_s, settling_cpu_s=settling.analysis_s,
                  t_en_ns=t_en * 1e9)
    with open(os.path.join(work, "loop.json"), "w") as handle:
        json.dump(report, handle, indent=1)
    plot(env, (ref_pair, error, model_err), (s_ref_pair, s_error, model_settling),
         (t, v["vtune"]), (ts, vs["vtune"]))

    print("loop_form = 2")
    print(f"first_error_ps = {error[0] * 1e12:.2f}")
    print(f"transistor_final_error_ps = {error[-1] * 1e12:.2f}")
    print(f"right_count = {right_count}")
    print(f"right_sign = {right_sign}")
    print(f"vtune_move_mv = {(v_last - v_first) * 1e3:.2f}")
    print(f"settling_final_error_ps = {s_last[-1] * 1e12:.2f}")
    print(f"settling_worst_last10_ps = {np.max(np.abs(s_last)) * 1e12:.2f}")
    print(f"settle_ns = {settle * 1e9:.1f}" if settle is not None else "settle: not settled")
    print(f"settled = {settled}")
    print(f"locked = {locked}")
    print(f"compared_cycles = {compared}")
    print(f"agree_transistors_pct = {agree_transistors:.1f}")
    print(f"agree_settling_pct = {agree_settling:.1f}")
    print(f"agree_pct = {agree:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"standby_mw = {standby:.4f}")
    print(f"transistor_run_cpu_min = {closed.analysis_s / 60:.2f}")
    print(f"settling_run_cpu_min = {settling.analysis_s / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes(started):.2f}")
    return 0


def correction_right(error, vtune_move, kvco):
    """1 when the pump moved VTUNE the way that closes the first error, and it closed.

    error is FB minus REF a cycle, positive when REF leads: the oscillator must
    then speed up, so VTUNE moves with the sign of error times Kvco.
    """
    error = np.asarray(error, dtype=float)
    if error.size < 2 or not np.all(np.isfinite(error)):
        raise BenchError(f"correction: {error.size} errors, or one not finite")
    if not (np.isfinite(vtune_move) and np.isfinite(kvco)) or kvco == 0 or error[0] == 0:
        raise BenchError("correction: no step, no Kvco or no VTUNE move to judge")
    toward = np.sign(vtune_move) == np.sign(error[0]) * np.sign(kvco)
    return int(bool(toward and abs(error[-1]) < abs(error[0])))


def rnm_step(work, params_path, band, pump, vtune, lead, cycles, name):
    """The RNM loop's per-cycle error from a preset VTUNE and a first error."""
    path = os.path.join(work, name)
    if os.path.exists(path):
        os.remove(path)
    rnm(params_path, "step", [], folder=work, extra=[
        "--band", str(band), "--code", str(pump), "--vtune", f"{vtune:.6f}",
        "--lead", f"{lead:.6e}", "--cycles", str(cycles), "--out", path])
    return read_step(path)


def curve_table(curve, points=CURVE_POINTS):
    """`v, f/N - f_ref` pairs of the band's spline, for the behavioural oscillator."""
    v = np.linspace(curve.v[0], curve.v[-1], points)
    return [(float(x), curve.frequency(float(x)) / N_DIV - F_REF) for x in v]


def settling_deck(env, *, curve, pump, vtune, cv, r_feed, cycles, fb_rise, point):
    """The settling run of the two-run form.

    The pfd, pump and filter are the transistor netlists, wired as posqua_top
    wires them with its wire-load estimates; the bias block's pump current and
    calibration levels are ideal sources at its operating point at the corner
    (pump.bias_point at the lock voltage; at ss_hot the 150 errors moved by
    0.18 ps at most against the bias block on transistors, doc/failures.md). The oscillator and the
    dividers are behavioural, fitted at this corner: C_VTUNE behind r_feed on
    VTUNE, and the FB phase in cycles integrated on a 1 nF node from the
    band's measured curve, FB = f_osc/32 less f_ref, so that the node holds
    the phase against REF's frequency, not a growing count. FB's edges are
    tanh(g sin) of that phase, rising in fb_rise from 10 to 90 % (the
    transistor FB of the pre-run), through 100 ohm; they rise when
    f_ref t + phase passes an integer, which puts FB's first compared edge at
    24 ns and REF's 50 ps before it.
    """
    vdd = float(env["SIGNOFF_VDD"])
    first = BEHAVIOURAL_FIRST
    t_stop = first + (cycles + 0.5) * T_REF
    ref_delay = first - REF_LEAD - REF_EDGE / 2 - 2 * T_REF
    t_en = first - REF_LEAD - T_REF / 2
    pairs = curve_table(curve)
    lines = [
        f"Posqua loop bench, {env['SIGNOFF_CORNER']}, settling run (behavioural oscillator and dividers)",
        *includes(env, coil=False),
        "",
        *supply_and_controls(vdd, pump),
        "* enable through 100 ohm; reference, 50 ps edges through 50 ohm",
        f"Ven  en_s 0 PULSE(0 {vdd} {t_en:.6e} 100p 100p 1 2)",
        "Ren  en_s en 100",
        ref_source(vdd, ref_delay),
        "Rref ref_s ref 50",
        "",
        "* detector, pump and filter on transistors, as posqua_top wires them; the bias",
        "* block's pump current and levels at its operating point (pump.bias_point)",
        f"Iicp  vdd icp {point['i_icp']:.6e}",
        *(f"V{name} {name} vss {point[name.replace('_', '')]:.6f}"
          for name in ("vcal_a", "vcal_m", "vcal_b")),
        "Xpfd  vdd vss ref fb en up upb dn dnb lockwin pfd",
        "Xcp   vdd vss up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp",
        "+     vcal_a vcal_m vcal_b cpout cp",
        "Xlpf  vss cpout vtune lpf",
        "* posqua_top's wire-load estimates on these nets",
        *(f"Cw_{n} {n} vss {c}" for n, c in (("up", "4f"), ("upb", "4f"), ("dn", "4f"),
                                              ("dnb", "4f"), ("cpout", "10f"), ("vtune", "15f"),
                                              ("icp", "10f"), ("vcal_a", "10f"), ("vcal_m", "10f"),
                                              ("vcal_b", "10f"), ("fb", "10f"), ("ref", "10f"))),
        "",
        "* behavioural oscillator and dividers: C_VTUNE behind the varactor feed,",
        "* the FB phase against f_ref in cycles, FB's edges from that phase",
        f"Rfeed vtune vvar {r_feed:.6g}",
        f"Cvar  vvar vss {cv:.6g}",
        "Bph   vss ph I = 1e-9 * pwl(v(vvar), " + ", ".join(f"{x:.6f},{y:.6f}" for x, y in pairs) + ")",
        "Cph   ph vss 1n",
        f"Bfb   fb_s vss V = {vdd / 2:.4f} * (1 + tanh({part('pump', 'edge_gain')(fb_rise):.6g} * sin(2 * pi * "
        f"({F_REF:.6e} * time + v(ph)))))",
        "Rfb   fb_s fb 100",
        f".ic v(vtune)={vtune:.5f} v(vvar)={vtune:.5f} v(ph)=0",
        "",
        ".control",
        "option method=trap klu",
        f"tran 1p {t_stop:.6e} 0 {BEHAVIOURAL_STEP:.3e}",
        "wrdata waves.txt v(ref) v(fb) v(vtune)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_time(errors, tolerance, hold_cycles=LOCK_WINDOW, t_ref=T_REF):
    """Time of the first REF cycle after which |error| stays within tolerance."""
    for k in range(len(errors)):
        tail = errors[k:]
        if len(tail) >= hold_cycles and all(abs(e) <= tolerance for e in tail):
            return k * t_ref
    return None


def plot(env, transistors, settling, vt_transistors, vt_settling):
    """VTUNE and the per-cycle error of both runs and the RNM from their starts."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error_import:
        raise BenchError(f"matplotlib missing: {error_import}") from None
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for (t, vt), label in ((vt_settling, "settling run (behavioural oscillator)"),
                           (vt_transistors, "transistors")):
        start = t >= 0
        ax1.plot((t[start]) * 1e9, vt[start], lw=0.8, label=label)
    ax1.set_ylabel("VTUNE (V)")
    ax1.legend(fontsize=7)
    ax1.grid(alpha=0.3)
    for (ref_pair, error, model), name in ((settling, "settling run"), (transistors, "transistors")):
        t0 = ref_pair - ref_pair[0]
        ax2.plot(t0 * 1e9, error * 1e12, "o-", ms=2.5, lw=0.8, label=name)
        model_t = np.arange(len(model)) * T_REF
        ax2.plot(model_t * 1e9, np.array(model) * 1e12, "--", lw=0.8,
                 label=f"RNM from the {name} start")
    ax2.axhspan(-5, 5, color="green", alpha=0.1)
    ax2.set_ylabel("FB - REF (ps)")
    ax2.set_xlabel("time from the first compared edge (ns); VTUNE: time in its run (ns)")
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.suptitle(f"Posqua lock transient, {env['SIGNOFF_CORNER']}, two-run form (schematic)",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(env["SIGNOFF_DIR"], "lock_transient.png"), dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Posqua model and loop benches")
    parser.add_argument("--bench", choices=("model", "loop"), required=True)
    args = parser.parse_args(argv)
    env = environment()
    return bench_model(env) if args.bench == "model" else bench_loop(env)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SpiceError, waves.MeasureError, paramlib.ParamsError,
            bandlib.BandError, ValueError, OSError) as problem:
        print(f"closed_loop.py: {problem}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes(0.0):.2f}")        # CI counts a failed run's CPU too
        sys.exit(1)
